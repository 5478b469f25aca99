# Ring oscillator, band DAC and bias

The ring has five current-starved inverting stages. Stages 1 to 4 are plain starved inverters, and stage 5 is the injection mux, two starved tri-state inverters on out: branch a passes ring_in while sel is low, branch b passes refs while sel is high. iring from dac6 is sunk by an NMOS diode that sets every NMOS starving gate, and a 1:1 copy into a PMOS diode sets every PMOS starving gate. Both diodes are a quarter of the starving device they drive, so that a DAC step reaches the ring within a few ns.

refs comes from a starved replica of stage 4 driven by ref_inj, on the same bias and with the same band capacitors as ring_in, so both mux inputs slew alike in every band. Two more replicas of the mux branches, always enabled and loaded like out, give the TDC its edges at the injection point itself. start_raw is branch b's replica fed by refs, and stop_raw is branch a's replica fed by ring_in. Each takes its input through a transmission-gate selector, and cal_tie switches both selectors to refs. The stop selector's normal input is 0.85 of the other gates, which balances the replicas against the mux in lock (ring-replica-balance.md). ring_tap is stage 2's output through two small inverters.

The mux's four enable gates hang on two equal inverters in series, selb from sel and sel_buf from selb, so that both branches see the same holding device and branch a is enabled again within a few tens of ps of sel's fall (ring-selb-drive.md). Each replica carries its own copy of the pair, with the input tied to the rail that selects its branch.

The band bank hangs MIM units through NMOS switches on the outputs of stages 1 to 4 and on refs, none on out. A low band bit connects its capacitors, so band 63 is the fastest. Bit j puts 2^j units in all, bits 0 and 1 on one and two stages only.

dac6 adds six binary-weighted sources to a base of four LVT units. Every bit is built of identical long LVT units, and its current is steered into iring or dumped to vss, so the unit never leaves saturation. All of them mirror vbp, the diode of the bias loop.

bias is threshold-referenced. XMN2 holds the gate-source voltage of the LVT device XMN1 across a res_xhigh_po resistor, and an LVT PMOS mirror closes the loop. XPSC returns a current that grows with the supply to the mirror diode, so the output falls by about 2 % from 1.71 V to 1.89 V, against the ring's own rise with the supply. A 2 pF gate capacitor on the feedback node is the loop's dominant pole, and a start-up device draws current from the diode while the loop is off.

## Ports

| Block | Port | Direction | Meaning |
|---|---|---|---|
| ring_osc | ref_inj | in | REF after div_sel's buffer and hold-back, with REF's polarity |
| ring_osc | sel | in | high: out follows refs, so out rises on REF's rising edge |
| ring_osc | cal_tie | in | high: both replica selectors take refs |
| ring_osc | iring | in | DAC current, sunk by the NMOS mirror diode |
| ring_osc | b0 to b5 | in | band code, band 63 is the fastest |
| ring_osc | out | out | stage 5 (mux) output |
| ring_osc | ring_in | out | stage 4 output |
| ring_osc | ring_tap | out | buffered stage 2 output, polarity of out, about two stage delays after it |
| ring_osc | start_raw | out | branch b replica, rises when out would rise through branch b |
| ring_osc | stop_raw | out | branch a replica, rises when out would rise through branch a |
| dac6 | d0 to d5, vbp, iring | in, in, out | code, bias gate, output current |
| bias | en, vbp | in, out | enable (high), LVT PMOS diode gate |

The ports of dac6 and bias did not change. The dummies inside ring_osc assume that div_sel loads ring_in with one 1.68/0.84 um inverter (refs carries a copy of its gates), ring_out with one 0.84/1.26 um inverter, and start_raw and stop_raw each with one NAND2 input of 0.84/0.84 um. sel now drives one 4/2 um inverter, about 10 fF with its wire.

## Sizes

| Device | W / L (um) | Reason |
|---|---|---|
| inverter NMOS, PMOS, stages 1 to 4 and refs replica | 4 / 0.15, 8 / 0.15 | top band speed, equal edges |
| mux and replica branches, PMOS input and enable, NMOS enable | 16 / 0.15, 16 / 0.15, 8 / 0.15 | three-device stack |
| starving NMOS, PMOS | 32 / 0.5, 64 / 0.5 | |
| mirror diodes NMOS, copy, PMOS | 8 / 0.5, 8 / 0.5, 16 / 0.5 | 1:4 to every starving device |
| selector gates NMOS, PMOS | 2 / 0.15, 4 / 0.15; stop's normal input 1.7 / 0.15, 3.4 / 0.15 | offset_at_out |
| enable inverters selb and sel_buf, PMOS, NMOS | 4 / 0.15, 2 / 0.15 | 24 um of enable gates each |
| replica output load | inverter 1.2 / 0.5 into 4.6 / 2 of gate, NMOS gate 0.42 | output buffer and div_sel's ring_out inverter |
| band unit | MIM 1.55 by 1.55 (about 5.6 fF), switch 1 um a unit | step at most 3 % |
| DAC base unit, LVT | 8 / 2, four of them | about 105 uA at tt |
| DAC LSB unit, LVT | 0.42 / 13 | span and matching |
| bias XMN1, XMN2 (LVT) | 16 / 1, 8 / 0.5 | |
| bias resistor | res_xhigh_po 0.35 by 2.6 | |
| bias supply branch | PMOS 1 / 4, res_xhigh_po 0.35 by 8 | slope about -2 % over the supply range |

## Results (schematic)

Ring bench (benches/ring.py, seed 1, commit fec14fa, build/sim/circuits/r4_CORNER), every band at DAC codes 0 and 63 in transients of 16 bands each, then single runs at the band nearest 625 MHz at code 32:

| Corner | Temp (C) | fmin (MHz) | fmax (MHz) | Least overlap (%) | Range | Largest band step (%) |
|---|---|---|---|---|---|---|
| tt | -40 | 337.9 | 900.3 | 62.6 | 2.66 | 2.65 |
| tt | 125 | 336.2 | 899.0 | 49.7 | 2.67 | 2.92 |
| ss_hot | -40 | 241.0 | 704.0 | 49.9 | 2.92 | 3.03 |
| ss_hot | 125 | 251.5 | 728.9 | 31.7 | 2.90 | 3.21 |
| ff_cold | -40 | 484.8 | 1186.8 | 69.1 | 2.45 | 2.41 |
| ff_cold | 125 | 448.4 | 1092.1 | 63.1 | 2.44 | 2.61 |

| Corner | Temp (C) | Supply shift (%) | DAC settling (ns) | Mux skew (ps) | Duty (%) | Power (mW) |
|---|---|---|---|---|---|---|
| tt | -40 | 3.24 | 1.40 | 2.96 | 49.79 | 1.47 |
| tt | 125 | 1.34 | 2.66 | 3.31 | 52.73 | 1.55 |
| ss_hot | -40 | 4.75 | 1.45 | 3.88 | 48.65 | 1.33 |
| ss_hot | 125 | 2.53 | 2.27 | 2.72 | 52.21 | 1.38 |
| ff_cold | -40 | 2.59 | 1.39 | 1.33 | 50.32 | 1.71 |
| ff_cold | 125 | 1.41 | 2.61 | 5.45 | 53.11 | 1.82 |

The supply shift is the larger deviation of the frequency at 1.71 V and 1.89 V from that at 1.8 V, at every corner. The DAC settling is the time constant of the period after a step from code 32 to 40, with the ring's own slow drift fitted out (ring-dac-settling.md). The mux skew is the worse of bands 0 and 63 (ring-mux-skew.md), and the DAC span and ps a code are in dac-span-spread.md. Power is that of ring, DAC and bias at 1.8 V.

Each corner's run took 14 to 16 CPU-minutes for both temperatures on a shared machine (842 to 942 s of user CPU for the whole `signoff sim` command). Nothing here has been extracted, and an extracted ring is expected at 0.45 to 0.8 of these frequencies, so the 12 % margin of fmax at ss_hot, -40 C does not cover extraction. fmin at ff_cold, -40 C has 3 % margin.
