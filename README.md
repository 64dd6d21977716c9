# Metquad

Metquad is a power-gated, code-tuned band-pass filter macro for the on-die
supply-noise monitor of a server processor, on SKY130 with 1.8 V devices. It
senses a core supply through a MIM capacitor, turns it into a current with a
degenerated PMOS transconductor, and filters that current with a single-input
three-output current-mode biquad built from three current-controlled
conveyors (CCCII) and two grounded capacitors. A 4-bit code sets the conveyor
bias and so f0, while Q stays near sqrt(C2/C3) = 2. The band-pass current
drives a 6-bit flash ADC through its 1 kOhm termination. One `pd` pin gates
every bias and holds the capacitors at their operating point.

```
                     +------------------------ bias_dac ------------------------+
 iref 10 uA -------->| I01 = I02 = I03 = (code+1) x 6.5 uA, igm, fast-start     |
 code[3:0] --------->+---------------------------+------------------------------+
                                                 | i01 i02 i03      | igm
 vsense --Cin--> gm_in --i_in--> x1 [cccii 1] z --> C2 = y2 [cccii 2] z --> C3 = y3 [cccii 3]
                                 y1 = vret     z --> hp  x2 = vret  z --> bp  x3 = vret z --> lp
                                  ^                                z --+              z --+
                                  +------------------ feedback into x1 --+-----------------+
 pd --> pd_ctrl: vcm divider, vret follower and decap, hold switches, fast one-shot
 bp --> adc6 (1 kOhm to its mid-supply, 63 comparators) --> enc6 (RTL) --> dout[5:0]
```

## Results

Every figure below is from the schematic (no block is drawn yet), from the run
named in the last column. Limits are the specification's; binding rows hold at
every corner unless the row names one.

| Row | Limit | Worst figure | Where | Met | View, run |
|---|---|---|---|---|---|
| f0 at code 15 | at least 100 MHz | 105.2 MHz | ss_1v71_0, 3 sigma of 16 samples | yes | schematic, run A |
| Q at code 8 | 1.6 to 2.4 | 0.92 to 16.3 | ss_1v71_0 and ff_1v89_105, 3 sigma | no | schematic, run A |
| input noise at f0, code 8 | at most 20 nV/rtHz | 18.5 nV/rtHz | ff_1v89_105 | yes | schematic, run A |
| THD at f0, code 8, 20 mV | at most -40 dBc | -23.5 dBc (-35.3 at best) | ff_1v89_105 | no | schematic, run A |
| wake-up, code 8 | at most 300 ns | 185 ns | ss_1v71_105 | yes | schematic, run A |
| power-down current | at most 5 uA | 3.77 uA | ff_1v89_105 | yes | schematic, run A |
| active power, code 15 | at most 6 mW | 4.11 mW | tt_1v80_27 | yes | schematic, run A |
| selectivity, typical | at least 10 dB | 16.0 dB | tt_1v80_27 | yes | schematic, run A |
| selectivity, every corner | at least 10 dB | 11.4 dB | ss_1v71_0 | yes | schematic, run A |
| loop damping, Q at code 15 | at most 3 | 2.81 | ff_1v89_105 | yes | schematic, run A |
| model f0, logic bench, reset, flow | | not built yet | | no | |
| f0 at code 0 (stretch) | at most 20 MHz | 35.4 MHz | tt_1v80_27 | no | schematic, run A |
| notch depth (stretch) | at least 30 dB | 2.4 dB | tt_1v80_27 | no | schematic, run A |

Run A is `signoff run signoff/metquad.toml` on 2026-12-24 (00:11 to 00:22 UTC on
2026-12-25), verdict SIGNOFF OPEN, on the commit that adds this table. The
project also holds three rows of its own: vret shift for a 17 uA offset current
(5.6 mV worst, limit 10 mV, met), Q at code 0 (3.2 to 15.4 against 1.6 to 2.4,
not met) and the ring-down Q at code 15 (2.75 worst, limit 3, met). At tt, Q at
code 8 is 2.18 without mismatch, and `make sweep` gives f0 from 35 MHz (code 0)
to 232 MHz (code 15) in `results/sweep_tt_1v80_27.csv`.

Rows that are not met, and parts not built yet, are listed with their reasons
in `signoff/pending`, which CI prints at the end of every run.

## Use

The project needs the sign-off command `signoff` on the machine, with ngspice,
Icarus Verilog and tclsh. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failing item is on the pending list.

Set up and run the main job (installs the packages, runs the tests and
`signoff run` on every configuration, prints the pending list):

    .ci/run

Run the tests of the measurement scripts:

    make test

Other targets:

| Target | Does |
|---|---|
| `make tb CORNER=ss_1v71_0` | the benches at one corner through `signoff sim` |
| `make sweep CODE=0..15 CORNER=tt_1v80_27` | f0 and Q for each code into `results/sweep_CORNER.csv` |
| `make cosim` | builds the encoder for ngspice's d_cosim |
| `make signoff` | `signoff run` on every configuration in `signoff/` |

`make layout`, `make ext`, `make model` and `make datasheet` are not written
yet; they are on the pending list.

## Layout of the repository

| Folder | Holds |
|---|---|
| `cells/` | one SPICE subcircuit a block; `adc6.spice` is typed out by `adc6.tcl`, and the repeated unit lines of `bias_dac.spice` and `gm_in.spice` were typed out by a short loop that was not kept |
| `benches/` | ngspice decks, one a figure group, and the shared bench rig |
| `meas/` | Tcl measurement scripts run as bench post scripts |
| `rtl/` | the encoder in SystemVerilog |
| `scripts/` | the Tcl behind `make tb` and `make sweep` |
| `signoff/` | the configuration, its locked limits and the pending list |
| `tests/` | tcltest tests of the measurement scripts and their inputs |
| `doc/` | the design review table and the design notes |
| `results/` | recorded sweeps |
