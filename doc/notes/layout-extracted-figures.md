# TDC figures on the extracted layout

The tdc bench was run on the extracted TDC alone, through signoff/vernier_tdc.toml, and on the
schematic without its former wire loads. Each column is one nominal run of the tdc bench.
The extracted runs used the layout of commit 4ed902c at tt and of commit 1b65c99 at ss_hot
and ff_cold, whose line nodes differ by less than 0.1 fF.

| Figure | tt schematic | tt extracted | ss_hot schematic | ss_hot extracted | ff_cold schematic | ff_cold extracted |
|---|---|---|---|---|---|---|
| step_min_ps | 14.12 | 13.85 | 14.01 | failed | 14.22 | 13.92 |
| step_max_ps | 15.84 | 15.20 | 15.31 | failed | 15.66 | 15.35 |
| levels | 9 | 9 | 9 | failed | 9 | 9 |
| trim_reach_down_ps | 13.91 | 13.64 | 18.28 | failed | 11.12 | 11.06 |
| trim_reach_up_ps | 11.98 | 11.44 | 16.23 | failed | 9.56 | 9.16 |
| ofs_range_neg_ps | -76.72 | -78.37 | -83.74 | failed | -66.17 | -67.88 |
| ofs_range_pos_ps | 69.17 | 72.92 | 74.97 | failed | 60.17 | 62.88 |
| ofs_step_min_ps | 4.31 | 3.58 | 4.85 | failed | 3.04 | 2.71 |
| ofs_step_max_ps | 4.89 | 5.17 | 5.36 | failed | 4.32 | 4.46 |
| start pin to last restored tap (ns) | 0.902 | 1.224 | 1.144 | failed | 0.722 | 0.980 |

With mismatch (the row's ten samples), the extracted TDC at ff_cold keeps every step
between 13.69 and 15.77 ps (commit 1b65c99). At tt nine samples give steps from 13.49 to
16.42 ps (commit 4ed902c), and sample 1 fails because q4 is still between the rails when
the bench reads it, the retiming being as late as described in layout-latency.md. At ss_hot
the bench stops at its first frame, because no restored edge reaches arbiter a0 within the
1.6 ns that the frame allows.

Extraction leaves the steps and the trim within a few tenths of a picosecond of the
schematic, since the two lines stay mirror images. The offset bank's step grows by 0.3 ps at
tt, which brings ofs_step_max over its 5 ps limit there (a row already pending on the
schematic at ss_hot). What moves is the latency, by 0.32 ns at tt and 0.26 ns at ff_cold.
