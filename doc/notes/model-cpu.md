# model bench CPU

The model bench measures the blocks at one corner and fits the frame model to them. It runs a
band table (a coarse and a fine session), a DAC fit and a DAC step at the chosen band of each
rate, the TDC's trim and offset walk in one session, a core run of the whole transistor core at
each rate, and for the noise figures a kick run, forced-node .noise and mirror-gate .noise at
each rate. Two ngspice processes run at a time. The planted fault dac_unit_wide reruns the whole
bench at every corner, so its CPU counts twice in CI.

## Where the time goes

ngspice CPU by part in the CI run of 692466f (schematic, seconds):

| Part | tt | ss_hot | ff_cold |
|---|---|---|---|
| core runs, both rates | 146 | 132 | 316 |
| kick runs, both rates | 109 | 101 | 127 |
| DAC fit and step, both rates | 70 | 65 | 58 |
| coarse and fine bands | 47 | 45 | 74 |
| TDC walks | 39 | 45 | 53 |
| .noise runs, both rates | 18 | 18 | 53 |
| all | 429 | 406 | 681 |

The core and kick runs are 60 % of the CPU. Each is one long transient at a fixed step limit
(50 steps a ring cycle for the core, 10 ps for the kicks), and every frame or kick in it feeds a
figure. Reading the netlists costs a few seconds a process with signoff's start-up file, so the
number of processes does not matter.

## Changes

- The ring decks use KLU, except the two .noise decks of each rate, which KLU breaks. The TDC
  deck uses KLU too. KLU gave the default solver's waves to round-off in every deck we compared.
- The TDC's length frame now runs at offset code 16, as in the tdc bench, and serves as the trim
  walk's frame at code 15. That is one frame fewer.
- The TDC frames start 0.03 ns after time zero in place of 0.1 ns (see tdc-cpu.md).

## Before and after

Commit 202d78c took the estimated wire loads out of the TDC schematic, which moves the TDC's
steps and the core runs, so the CI run of 692466f is no longer a fair before. We ran the old
bench (commit 3f81427) and the new one side by side on the headers and netlists of the run
below (the TDC schematic of 202d78c, before 5f95f46 widened its lines), with one worker each, so that both saw the same load (schematic):

| Figure | tt, old | tt, new | ss_hot, old | ss_hot, new | ff_cold, old | ff_cold, new |
|---|---|---|---|---|---|---|
| bw_625_mhz | 3.608 | 3.608 | 2.542 | 2.542 | 4.758 | 4.758 |
| rj_625_ps | 3.278 | 3.278 | 2.950 | 2.950 | 3.478 | 3.478 |
| fom_625_db | -225.974 | -225.974 | -227.489 | -227.489 | -224.708 | -224.708 |
| power_625_mw | 2.351 | 2.351 | 2.049 | 2.049 | 2.796 | 2.796 |
| bw_500_mhz | 3.992 | 3.992 | 2.860 | 2.860 | 4.962 | 4.962 |
| rj_500_ps | 4.007 | 4.007 | 4.079 | 4.079 | 4.073 | 4.073 |
| fom_500_db | -224.669 | -224.669 | -225.167 | -225.167 | -223.779 | -223.779 |
| power_500_mw | 2.126 | 2.126 | 1.829 | 1.829 | 2.526 | 2.526 |
| coldstart_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| cpu_s | 540.2 | 539.2 | 548.7 | 537.0 | 875.1 | 827.5 |

Every other printed line was the same too, the band table, DAC fits, core-run figures, TDC
trims and thresholds and the ring noise, except two. At ff_cold band 63 read 1141.7 MHz in
place of 1141.8 MHz at DAC 32, a round-off of KLU within the 0.1 % resolution of a ring point
(ring-cpu.md). And the logic's cold start chose other trim codes in one to three cells at
some rates and corners, and at ff_cold another offset code (19 for 20) and lock window at
625 MHz, with the same lock, lock code and frames to lock within one frame. The fitted
parameters of old and new differ by round-off only (1.4e-4 ps in the TDC steps at tt), so
those cells sit where two trim codes are equally good.

The new bench through signoff (`signoff sim signoff/gemline.toml model --schematic --corner
tt,ss_hot,ff_cold -j 1`) printed the same figures at every corner. In CI, on the schematic with
the wire loads, ff_cold gave bw_625_mhz 4.785, rj_625_ps 3.477 and bw_500_mhz 4.992. Its CPU,
with the same machine load as our other runs:

| Corner | cpu_s, CI run of 692466f | cpu_s, new | core runs, new (ngspice CPU-s) |
|---|---|---|---|
| tt | 425.8 | 546.3 | 229 |
| ss_hot | 400.2 | 469.3 | 179 |
| ff_cold | 677.6 | 936.3 | 546 |

The whole command took 2,224 s of user CPU and 22 min. The core runs at ff_cold took 546 CPU-s
against 316 in CI, and they contain nothing that this change touches, so most of the rise is
the load of the machine or the TDC without its wire loads, not this change.

## Target

The target of 4 CPU-minutes a corner is missed. Side by side the new bench saves 0.2 %, 2 % and
5 % at tt, ss_hot and ff_cold, where it needs 539, 537 and 828 CPU-s. The parts that hold most of the time do not
shorten without moving the figures, as the three attempts below show.

Each attempt was checked on the waves of the CI run of 692466f (schematic), by reading them as a
shorter run would have left them.

1. A core run of 8 frames judged over frames 5 to 7, in place of 9 frames judged over 6 to 8,
   would save 11 % of the core runs. The first injected frame with start and stop edges is frame
   5, and its frame error is not settled: -110.6 ps against -69.7 to -73.3 ps in frames 6 to 8
   (tt, 625 MHz), -109.0 against -42.6 to -44.0 ps (tt, 500 MHz), -170.1 against -133.5 to
   -139.9 ps (ss_hot, 625 MHz) and -68.7 against -29.5 to -32.5 ps (ff_cold, 625 MHz).
2. A DAC step run that ends 20, 15 or 12 periods after the step in place of 30 would save up to
   a third of it. The settling time moved from 1.800 to 1.899, 1.933 and 1.916 ns (tt, 625 MHz)
   and from 2.292 to 2.762, 2.930 and 2.973 ns (ss_hot, 625 MHz), so the period still creeps
   after 12 periods.
3. A kick run of 24 or 18 kicks in place of 30 would save 17 or 35 % of it. We refitted the
   impulse sensitivity from the first 24 and 18 kicks of the same runs and summed the sources
   with the saved .noise spectra. The cycle jitter from white noise went from 493.5 fs to 615.1
   and 457.7 fs (tt, 625 MHz) and from 666.2 fs to 571.7 and 582.7 fs (ss_hot, 500 MHz), and
   the flicker coefficient moved by up to a factor of 11, so every kick is needed.

A coarser step in the core or kick runs was not tried here. In the ring bench a step of 35 in
place of 50 steps a cycle moved the ring's frequency by about -0.2 % (ring-cpu.md), which would
move an eight-cycle frame by about 25 ps at 625 MHz.

## Extracted TDC at ss_hot

Since commit edbdf1a the benches simulate the drawn TDC. Our first model run on it (`signoff sim
signoff/gemline.toml model --corner ss_hot` on the working tree after d2552ca) stopped in the TDC
walk with "frame 0: no restored edge at arbiter a0". In that frame (trim code 15, offset code
16, edge at 0.1 ns) a0_p never rose and a0_s rose after a1_s. A scratch session on the same
header and netlist failed in the same frame with the default solver and with KLU, and with the
length frame at offset code 31 as the old bench had it, while the schematic netlist passed. The
fault is therefore in the extracted TDC at ss_hot, not in these bench changes. Every run in this
note uses the schematic (--schematic).
