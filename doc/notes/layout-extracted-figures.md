# TDC figures on the extracted layout

The tdc bench was run on the extracted TDC alone, through signoff/vernier_tdc.toml, and on the
schematic without its former wire loads. Each column is one nominal run of the tdc bench.
The extracted columns come from `signoff run signoff/vernier_tdc.toml` on the layout of
commit 1b65c99.

| Figure | tt schematic | tt extracted | ss_hot schematic | ss_hot extracted | ff_cold schematic | ff_cold extracted |
|---|---|---|---|---|---|---|
| step_min_ps | 14.12 | 13.73 | 14.01 | failed | 14.22 | 13.92 |
| step_max_ps | 15.84 | 15.07 | 15.31 | failed | 15.66 | 15.35 |
| levels | 9 | 9 | 9 | failed | 9 | 9 |
| trim_reach_down_ps | 13.91 | 13.55 | 18.28 | failed | 11.12 | 11.06 |
| trim_reach_up_ps | 11.98 | 11.53 | 16.23 | failed | 9.56 | 9.16 |
| ofs_range_neg_ps | -76.72 | -78.09 | -83.74 | failed | -66.17 | -67.88 |
| ofs_range_pos_ps | 69.17 | 72.69 | 74.97 | failed | 60.17 | 62.88 |
| ofs_step_min_ps | 4.31 | 3.54 | 4.85 | failed | 3.04 | 2.71 |
| ofs_step_max_ps | 4.89 | 5.13 | 5.36 | failed | 4.32 | 4.46 |
| start pin to last restored tap (ns) | 0.902 | 1.222 | 1.144 | failed | 0.722 | 0.980 |

With mismatch (the rows' ten samples, commit 1b65c99), every step lies between 13.33 and
16.15 ps at tt and between 13.69 and 15.77 ps at ff_cold. The retiming has little margin at
tt: on commit 4ed902c sample 1 failed because q4 was still between the rails when the bench
read it (see layout-latency.md). At ss_hot the bench stops at its first frame in the nominal
run and in every sample, because no restored edge reaches arbiter a0 within the 1.6 ns that
the frame allows.

Extraction leaves the steps and the trim within a few tenths of a picosecond of the
schematic, since the two lines stay mirror images. The offset bank's largest step grows by 0.24 ps
at tt, which brings ofs_step_max over its 5 ps limit there (a row already pending on the
schematic at ss_hot). What moves is the latency, by 0.32 ns at tt and 0.26 ns at ff_cold.
