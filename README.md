# Metquad

Metquad is a power-gated, code-tuned band-pass filter macro for the on-die
supply-noise monitor of a server processor, on SKY130 with 1.8 V devices. It
senses a core supply through a MIM capacitor, turns it into a current with a
degenerated PMOS transconductor, and filters that current with a single-input
three-output current-mode biquad built from three current-controlled
conveyors (CCCII) and two grounded capacitors. A 4-bit code sets the conveyor
bias and so f0, while Q stays near sqrt(C2/C3) = 2. The band-pass current
drives a 6-bit flash ADC through its 1 kOhm termination. One `pd` pin gates
every bias but the DAC's reference branch, which keeps sinking the 10 uA at
`iref`, and holds the capacitors in a known state. Each conveyor is a core
(`cccii`: translinear loop, x stage, mirror diodes) with one `zcopy` cell for
each of its outputs; conveyor 1 is two cores at twice the bias. The filter
core `fcore` (conveyors, C2 and C3 as nine and two MIM units, leads, hold
switches) is drawn in Magic and simulated as extracted.

```
                     +------------------------ bias_dac ------------------------+
 iref 10 uA -------->| I02 = I03 = (code+1) x 6.5 uA, I01 = 2 I02, igm, fast     |
 code[3:0] --------->+---------------------------+------------------------------+
                                                 | i01 i02 i03      | igm
 vsense --Cin--> gm_in --i_in--> x1 [cccii 1] z --> C2 = y2 [cccii 2] z --> C3 = y3 [cccii 3]
                                 y1 = vret     z --> hp  x2 = vret  z --> bp  x3 = vret z --> lp
                                  ^                                z --+              z --+
                                  +------------------ feedback into x1 --+-----------------+
 pd --> pd_ctrl: vcm divider, vret follower trimmed onto vcm, decap, fast one-shot
 bp --> adc6 (1 kOhm to its mid-supply, 63 comparators) --> enc6 (RTL) --> dout[5:0]
```

## Results

Limits are the specification's; binding rows hold at every corner unless the
row names one. The extracted column is run D, the schematic column run C (both
below); the ADC and the other blocks are schematics in both. The model, logic and
flow rows are not transistor figures: they come from the real-number model, the
RTL and the routed encoder in run D. The datasheet, `doc/datasheet.md`, gives
every row at every corner.

| Row | Limit | Extracted core, worst | Schematic, worst | Where (extracted) | Met |
|---|---|---|---|---|---|
| f0 at code 15 | at least 100 MHz | 103.0 MHz | 122.0 MHz | fs_1v71_0, 3 sigma of 16 samples | yes |
| Q at code 8 | 1.6 to 2.4 | 1.08 to 12.4 | 0.73 to 3.19 | ss_1v71_0 and ff_1v89_105, 3 sigma | no |
| input noise at f0, code 8 | at most 20 nV/rtHz | 18.0 nV/rtHz | 19.3 nV/rtHz | ff_1v89_105 | yes |
| THD at f0, code 8, 20 mV | at most -40 dBc | -22.1 dBc (-34.4 at best) | -22.7 dBc (-43.2 at best) | fs_1v71_0 | no |
| wake-up, code 8 | at most 300 ns | 186 ns | 184 ns | ss_1v71_105 | yes |
| power-down current, vdda alone (the 10 uA into iref keeps flowing) | at most 5 uA | 4.50 uA | 4.45 uA | ff_1v89_105 | yes |
| active power, code 15 | at most 6 mW | 4.75 mW | 4.74 mW | tt_1v80_27 | yes |
| selectivity, typical | at least 10 dB | 15.9 dB | not run | tt_1v80_27 | yes |
| selectivity, every corner | at least 10 dB | 10.1 dB | not run | ss_1v71_0 | yes |
| loop damping, Q at code 15 | at most 3 | 2.75 | 1.36 | ff_1v89_105 | yes |
| loop damping, every code | at most 3 | low codes hold an oscillation after a kick (below) | codes 0 and 1 hold an oscillation; ring-down Q up to 16.2 elsewhere | ff_1v89_105, and others below | no |
| model f0 against the transistors | at most 5 % | 1.76 % | not run | ss_1v71_0, code 15 (Icarus and Verilator agree) | yes |
| encoder bench and reset test | no failure, no unknown output | 0 and 0 | | RTL in Icarus (and gates for reset) | yes |
| encoder setup and hold slack | at least 0 ns | +0.19 ns and +0.18 ns | | routed, slow and fast libraries, 5% derate | yes |
| encoder route violations | none | 0 | | routed | yes |
| f0 at code 0 (stretch) | at most 20 MHz | 31.7 MHz | 39.9 MHz | tt_1v80_27 | no |
| notch depth (stretch) | at least 30 dB | 4.8 dB | 2.6 dB | tt_1v80_27 | no |

The row on loop damping at every code is missed. After a kick the low codes hold an
oscillation that does not decay: code 0 at typical process (codes 0 and 1 at
1.71 V and 105 C), codes 0 to 4 at ff_1v89_105 (code 0 with high resistors and
capacitors), codes 0 and 1 at ff, 1.71 V and 0 C, and codes 0 to 2 at ff, 1.89 V
and 0 C. Code 0 at ss_1v71_105 loses under 4% of its swing in 5 us. These cases
were seen on the extracted core with nominal devices, in transients of 1.2 us
(5 us at ss_1v71_105) after the `ring` bench's own kick (development runs,
2026-12-25). On the schematic, codes 0 and 1 at ff_1v89_105 hold an oscillation
the same way. The `ring` bench compares two windows two periods apart, so an
oscillation that keeps its size can pass there as a slow decay with a large
ring-down Q, as at code 0 at tt_1v80_27.

Run D is `signoff run signoff/metquad.toml` on 2026-12-25 (09:31 to 09:58 UTC,
commit cf84443), with `fcore` drawn and extracted, recorded in
`results/signoff_extracted.csv`; it ended SIGNOFF OPEN with every failing item on
`signoff/pending`, and its four planted faults were caught. Run C is `make tb VIEW=sch` at the five corners on
2026-12-25 (07:00 to 07:12 UTC), with the benches ac, noise, thd, wakeup and
ring, pd at ff_1v89_105 and power at tt_1v80_27, recorded in
`results/sim_schematic_CORNER.csv`; the system bench was not run on the
schematic. The schematic of the core holds no wiring, so its f0 is 15 to 30%
above the extracted one, and the leads are set for the extracted core. The drawn
core alone, `signoff run signoff/fcore.toml` after run D, passes DRC (Magic and
the PDK's KLayout deck), LVS, extraction, core_f0_code15 and its planted fault.

The project rows, from run D: vret shift 5.5 mV worst (limit 10 mV, met), the
vret trim's ring-down after a kick (1.1e-4 of its swing after 0.5 us, limit 0.3,
met),
ring-down Q at code 15 2.70 (limit 3, met), I01 against twice I02 within 0.09%
(met), and, not met: Q at code 0 (3.1 to 64), the conveyors' x-stage current
(0.42 to 2.37 of I0 against 0.85 to 1.15), their Vds - Vdsat margin (-143 mV
against 50 mV), their lag at f0 of code 8 (11 to 18 degrees against 10), and the
flash ADC's offset (-2.51 to +2.01 mV at 3 sigma against +-2.08 mV), flatness
(0.968 to 1.13 against 0.97 to 1.08) and input node (200 to 294 fF against
100 fF). The operating-point bench also reads the extracted capacitor nodes:
2200 fF on C2 and 597 fF on C3 (MIM and wiring, ratio 3.69, run D at
tt_1v80_27). `make adc-ramp` records DNL 0.29 LSB and INL
1.34 LSB at tt_1v80_27 on the ADC's schematic in
`results/adc_ramp_tt_1v80_27.txt` (2026-12-25). `make crossings` (2026-12-25,
extracted core, nominal devices) runs the shortest bench of
each block at eleven crossings of the specification's ranges that the corners
do not name, and the noise bench on the schematic as well;
`results/crossings.csv` holds every figure, and its misses (input noise at
ff_1v89_105 with high resistors and capacitors, 20.4 nV/rtHz extracted and
22.6 schematic, and at fs_1v71_105 on the schematic, 20.1; wake-up at
sf_1v71_0; power-down current at fs_1v71_105) are on the pending list.

The real-number model (`model/`) is fitted at each corner from block runs of the
extracted core and agrees with the transistors' band-pass f0 within 0.35 to 1.76%
at codes 0, 8 and 15 (run D). Its code sweeps and long spectra are model
figures: `make sweep VIEW=model` and `make spectrum` at the five corners on
2026-12-25 give, for a 20 mV tone at f0 of code 8 through the 6-bit quantiser, an
SNDR of 23.5 dB (ss_1v71_0) to 34.9 dB (ff_1v89_105), in
`results/spectrum_model_CORNER.csv`. The encoder passes its self-checking bench
(12,000 cycles, every code, 556 random single bubbles) and its reset test, and
routes on sky130hd with +0.19 ns of setup slack and +0.18 ns of hold slack at the
slow and fast libraries with a 5% derate, no route violation (run D).

Rows that are not met, and parts not built yet, are listed with their reasons
in `signoff/pending`, which CI prints at the end of every run.

## Use

The project needs the sign-off command `signoff` on the machine, with ngspice,
Magic, netgen, KLayout, Icarus Verilog, Verilator, Yosys, the OpenROAD flow
(`FLOW_HOME`, platform sky130hd), tclsh with tcllib, and gnuplot for `make plots`.
Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is
on the pending list.

Set up and run the main job (installs the packages, runs the tests and
`signoff run` on every configuration, prints the pending list):

    .ci/run

Run the tests of the measurement scripts:

    make test

Other targets:

| Target | Does |
|---|---|
| `make tb CORNER=ss_1v71_0 VIEW=sch` | the benches at one corner through `signoff sim`, on the schematic (`VIEW=ext`: on the extracted core) |
| `make sweep CODE=0..15 CORNER=tt_1v80_27` | f0 and Q for each code into `results/sweep_CORNER.csv` |
| `make layout` | draws the filter core `fcore` in Magic into `build/layout/` |
| `make layout-png` | the layout picture `doc/fcore_layout.png` |
| `make ext` | DRC, LVS and extraction of the drawn core through `signoff` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges that the corners do not name, into `results/crossings.csv` |
| `make model CORNER=tt_1v80_27` | fits the real-number model at a corner and writes `results/model_CORNER.csv` |
| `make sweep VIEW=model CORNER=tt_1v80_27` | f0, Q, gain, noise and wake-up of all 16 codes on the model, into `results/sweep_model_CORNER.csv` |
| `make spectrum CORNER=tt_1v80_27` | a long spectrum of the band-pass output through the 6-bit quantiser on the model, into `results/spectrum_model_CORNER.csv` |
| `make logic` | the encoder's self-checking bench and reset test |
| `make flow` | the encoder through the OpenROAD flow, timed at the slow and fast libraries |
| `make comp-delay` | the comparator's clock-to-output at the five corners, into `results/comparator_delay.csv`, for the flow's input delays |
| `make record RUN=DIR VIEW=extracted` | copies a finished run's figures into `results/` and lists it in `results/runs.csv` |
| `make plots` | runs the benches at one corner and draws the datasheet's plots into `doc/` |
| `make datasheet` | `doc/datasheet.md` from the recorded results; `make datasheet-check` compares it with the committed one |
| `make cosim` | builds the encoder for ngspice's d_cosim |
| `make signoff` | `signoff run` on every configuration in `signoff/` |

The datasheet, `doc/datasheet.md` (`make datasheet`), gives every recorded
figure at each corner with the run behind each table, the plots, the pins and
the operating conditions.

## Layout of the repository

| Folder | Holds |
|---|---|
| `cells/` | one SPICE subcircuit a block; `adc6.spice`, `bias_dac.spice` and `gm_in.spice` are typed out by the Tcl script of the same name beside them (`tclsh cells/NAME.tcl` from the root) |
| `benches/` | ngspice decks, one a figure group, and the shared bench rig |
| `meas/` | Tcl measurement scripts run as bench post scripts |
| `rtl/` | the encoder in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the macro and its bench |
| `flow/` | the OpenROAD configuration and timing script of the encoder |
| `layout/` | the Magic script that draws `fcore` and the script of its picture |
| `scripts/` | the Tcl behind the make targets, the gnuplot scripts and the crossing configuration |
| `signoff/` | the configuration, its locked limits and the pending list |
| `tests/` | tcltest tests of the measurement scripts and their inputs |
| `doc/` | the datasheet and its plots, the design review table and the design notes |
| `results/` | recorded sign-off runs, sweeps, model tables and spectra, crossings, ADC linearity and comparator delays |
