# mdll_ctrl registers and sequence

mdll_ctrl runs on clk_ref, the reference delayed by div_sel, and brings the MDLL from reset to lock
without help. On reset release it searches the band, calibrates the TDC's steps and then its
offset, and enters lock. A register write can instead load band, DAC code, trims and offset and go
straight to lock, which is how the transistor loop bench starts. Only the band search counter and
the REF monitor run on div_clk.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | controller clock, REF delayed so that this frame's code is taken within the frame |
| rst_n | in | 1 | asynchronous reset, low active |
| rate_sel | in | 1 | 0 for the 78.125 MHz reference (625 MHz), 1 for 62.5 MHz (500 MHz) |
| tdc_q | in | 8 | thermometer word of the TDC, the code is the count of ones less 4, taken only by registers on clk_ref, the filter's select through one gate |
| tdc_cal | in | 1 | calibration arbiter above q7, which bounds the top cell's bin, taken with tdc_q |
| div_clk | in | 1 | the ring divided by 8 |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | register port, written on clk_ref |
| reg_rdata | out | 8 | register read data, combinational from reg_addr |
| band | out | 6 | band code, 63 is the fastest band |
| dac | out | 6 | DAC code, a higher code runs the ring faster, taken by flops at the DAC on a tap of the REF buffer |
| trim | out | 32 | trim code of cell K in bits 4K+3 to 4K |
| ofs | out | 5 | TDC offset bank, a higher code lowers the reading |
| inj_en | out | 1 | injection armed, cleared at once by ref_lost |
| cal_tie | out | 1 | high during the offset calibration |
| locked | out | 1 | 32 frames in a row within one LSB, cleared at once by ref_lost |
| cal_fail | out | 1 | a cell's step cannot be trimmed into 10 to 25 ps |
| ref_lost | out | 1 | div_clk domain, REF has stopped or stuck |

rate_sel is a new input. The co-simulation wrapper benches/loop_logic.sv ties it low, so the
d_cosim port list is unchanged.

## Register map

| Addr | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x0 | CTRL | write | | command strobes, see below |
| 0x1 | BAND | read/write | BAND_RESET | preset band, and band search's result when it ends |
| 0x2 | DAC | read/write | DAC_RESET | preset DAC code |
| 0x3 | KI | read/write | KI_RESET (3) | filter gain in sixteenths, a write of 0 reads back 1 and above 8 reads back 8 |
| 0x4 to 0x7 | TRIM01 to TRIM67 | read/write | TRIM_RESET | trims of cells 2N (bits 3:0) and 2N+1 (bits 7:4), and the calibration's result |
| 0x8 | OFS | read/write | OFS_RESET (16) | preset offset code, and the calibration's result |
| 0x9 | CONFIG | read/write | 0x01 | bit 0 auto-relock, bit 1 recalibrate on relock |
| 0xA | STEP | read | 24 | one band step in DAC codes, as tracking will next apply it |
| 0xB | BANDNOW | read | 32 | band on the output |
| 0xC | STATUS | read | 0x20 | see below |
| 0xD | DACNOW | read | 32 | DAC code on the output |
| 0xE | FRAC | read | 8 | fraction of the accumulator in sixteenths |
| 0xF | | read | 0 | unused |

The results of band search and calibration are written into BAND, TRIM and OFS, so a preset entry
after a cold start reloads the calibrated values. A register write on the same edge wins.

| CTRL bit | Command |
|---|---|
| 0 | preset entry, which loads BAND, DAC, TRIM and OFS, arms injection and starts the filter |
| 1 | cold start, with band search, both calibrations and lock, and cal_fail cleared |
| 2 | relock, with band search and then lock on the present trims and offset |
| 3 | stop, which idles with injection off and the DAC at 32 |
| 4 | clear the two event bits of STATUS |

| STATUS bit | Meaning |
|---|---|
| 0 | locked |
| 1 | cal_fail |
| 2 | ref_lost, synchronised to clk_ref |
| 3 | lock was lost (held until cleared) |
| 4 | REF was lost (held until cleared) |
| 7:5 | state: 0 idle, 1 band search, 2 step calibration, 3 offset calibration, 4 lock, 5 track |

## Sequence

### Band search

Injection is off and the DAC sits at 32. A counter clocked by div_clk counts its edges while a
window of 256 clk_ref cycles is open, so a count of 256 is the target frequency. Six trials find
the highest band whose count does not exceed 256. That band and both neighbours are then counted
again over 1024 cycles and the one whose count lies nearest 1024 is kept, the lower one on a tie.
The long counts resolve 0.1 % a count, so two neighbours either side of the target never tie as
they could at 0.39 %. Every count waits four frames for the ring to settle, and a short count
lasts about 280 frames and a long one about 1,040.

The chosen band is also counted at DAC 16 and 48 over 1024 cycles. The band step in DAC codes is
then 16 times the long-count difference across two band steps, divided by the difference of those
two DAC counts. It is held within 8 to 40 codes and gives tracking its first step. The whole
search takes about 6,800 frames.

### Step calibration

Injection stays off. The DAC moves 16 codes away from the target (to 48 if the band runs fast,
else to 16) and its LSB follows a 15-bit LFSR every frame. The ring is counted once more in this
state, and that count scales the hits into picoseconds. With injection off, div_sel opens a
window at REF that passes the first ring edge after it as STOP, so the reading walks across one
ring period without repeating.

Each of four passes tries one trim bit on all eight cells, from the MSB down, and counts every
cell's hits over 2^17 frames at once. Cell K's hits are the frames that read K + 1 ones (with
tdc_cal low for cell 7). Over 2^17 frames a bin of w ps collects 2^12 w N / T_ref hits, where N
is the count, so a cell wider than 15 ps clears the bit under trial. In the last pass any cell
that reads outside 10 to 25 ps sets cal_fail. That reading is at the final code or one above it.

Over one ring period a 15 ps bin collects about 1,200 hits at 625 MHz and 980 at 500 MHz.

On cal_fail the sequencer stops in the idle state with injection off and the DAC at 32. It keeps
the trims, and a preset entry or a cold start command can follow. Step calibration takes 4 x 2^17
frames, 6.7 ms at 625 MHz and 8.4 ms at 500 MHz.

### Offset calibration

cal_tie is raised and the DAC returns to 32. Two binary searches of five steps each read the tied
TDC over 256 frames a step. The first finds the highest ofs at which most frames read +1 or more,
the second the lowest at which most read -1 or less. ofs is set to their midpoint, rounded down.

### Lock and track

Lock entry loads the accumulator with 32 and half an LSB, arms injection and starts the filter
(acc += Ki x code, four fractional bits, dac = floor(acc) within 0 to 63). After 32 frames within
one LSB the flag rises and the sequencer moves to track.

The TDC word is captured at each clk_ref edge, and the DAC code changes in the same frame. The
filter holds the nine possible next accumulators (a code of -4 to +4, each saturated), formed over
the previous frame, and the captured word selects one of them shortly after the edge. A load or a
band step sets all nine to the same value. The lock detector, tracking and the calibration read the
captured code and act at the next edge, as before.

In track, when the DAC comes within 8 codes of a rail, the band steps one position toward that
rail and the accumulator moves the other way by STEP codes. The band switches and the accumulator
move on the same edge. After 64 frames the loop's own move of the lock code replaces STEP, held
within 8 to 40 codes. Another step in the same direction waits for those 64 frames to end.

Lock is lost, with the STATUS event bit set, when the code sits at +4 or -4 for 16 frames in a
row, or when the DAC comes within 8 codes of the other rail during the 64 frames after a step.
Before the first lock (the lock state, after a lock entry or a preset entry) lock is lost when the
code sits at +4 or -4 for 16 frames in a row with the DAC at 0 or 63, the sign of an entry beyond
the DAC's reach, or when the flag has not risen 1,024 frames after the entry (13 us at 625 MHz,
16 us at 500 MHz; the slowest pull-in, 20 codes at the least Ki, takes about 350). Saturated codes
while the DAC is still moving do not count, since a pull-in from a code far off saturates for
as many frames as it takes. The sequencer then runs band search and lock again if auto-relock is
set, else it idles.

### Loss of reference

The controller counts clk_ref edges modulo 8 in Gray code. div_clk samples the count through two
synchroniser stages, and when the synchronised value stands still for two div_clk edges ref_lost
rises. That is at the fourth div_clk edge after the first clk_ref edge that does not come,
whichever the phase of div_clk. inj_en and locked are masked by ref_lost at once, without waiting
for clk_ref. The check is armed by the first change after reset. While REF runs, the count can
stand for two edges only if div_clk runs above twice the reference rate, so a free-running ring at
any band raises no false alarm (a single toggle did, below the reference rate).

ref_lost stays high until clk_ref has run again and the controller has taken the event. The
sequencer then relocks as after a loss of lock, or idles if auto-relock is off. A relock
recalibrates when CONFIG bit 1 is set, or when neither a calibration nor a preset entry has
completed since reset or the last cold start command. A recalibration starts every cell from
1000, whatever trims it held.

## Clock gating

Every counter and sequencer that is idle in lock and track runs on a gated clock
(rtl/clock_gate.sv): the div_clk counter and the clk_ref side of the frequency counter, band
search, the calibration's sequence, frame counter, hit counters and LFSR, the preset and
configuration registers, and the trims and offset. In simulation the gate is a latch and an AND.
Where the flow defines SKY130_CELLS it is the kit's sky130_fd_sc_hd__dlclkp_1.

| Gate | Open while |
|---|---|
| frequency counter, clk_ref side | a count starts, runs or reports |
| frequency counter, div_clk side | the synchronised window is open |
| band search | it runs, or has not yet returned to its start |
| calibration sequence | it runs, or has not yet returned to idle |
| calibration counters and LFSR | step or offset calibration runs |
| presets and CONFIG | a register write, or a result of band search or calibration |
| trims and offset | a preset entry, or a calibration writes them |

A sequencer's clock stays on until it is back at its start with its strobes low and, for band
search, its job, kept bands and best band cleared, so it leaves nothing pending when it stops,
even at the edge where a count ends. Of the 626 flops in the flow's layout, 204 are clocked in
lock and track, among them the capture registers, the filter, the lock detector, tracking, the sequencer's
state and band, the status flags, the REF monitor and the frequency counter's two synchroniser
stages on div_clk.

## Clock domains

clk_ref and div_clk are asynchronous to each other, and rst_n is asynchronous to both. Every
crossing is listed below, so the flow can treat the rest as one domain each.

| From | To | Signal | Scheme |
|---|---|---|---|
| clk_ref | div_clk | count window (freq_counter gate) | two flops |
| div_clk | clk_ref | count (12 bits) | held still, read eight clk_ref cycles after the window closes |
| clk_ref | div_clk | REF edge count, 3-bit Gray (ref_monitor) | two flops |
| div_clk | clk_ref | loss event (ref_monitor held) | two flops, then a handshake |
| clk_ref | div_clk | loss taken (ref_monitor taken) | two flops |
| div_clk | outputs | ref_lost masking inj_en and locked | one gate, on purpose without a clock |
