# Trimmed steps down to 10.8 ps

The first successive approximation kept the widest step that does not exceed 15 ps. At ss
with mismatch (seed 1) one cell ended at 10.8 ps, because a trim unit there is about 3 to 4 ps
and the search truncates, so a trimmed step can lie a whole unit below 15 ps and close to the
10 ps floor.

The bench's search then compared each step with 16.5 ps, 15 ps plus about half a unit, and
later took the code nearest 15 ps. The chip's calibration truncates at exactly 15 ps, so the
bench now replays it (tdc-chip-trim.md), and the smallest trimmed step over the three corners
and the samples is 11.78 ps (ss_hot, sample 4, extracted TDC).
