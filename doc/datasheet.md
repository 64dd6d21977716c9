<!-- written by scripts/datasheet.tcl (make datasheet) from results/ and signoff/metquad.toml; edit the script, not this file -->

# Metquad datasheet

Metquad is a power-gated band-pass filter macro for the on-die supply-noise monitor of a server processor, built with the 1.8 V devices of SKY130. It senses a core supply through a MIM capacitor, turns it into a current in a degenerated PMOS transconductor (`gm_in`) and filters that current in a current-mode biquad of three current-controlled conveyors (CCCII) and two grounded capacitors. A 4-bit code sets the conveyors' bias and so the centre frequency f0, while Q is set by the capacitor ratio, sqrt(C2/C3) = 2 by design. The band-pass current drives a 6-bit flash ADC (`adc6`) through its 1 kOhm termination, and the encoder `enc6` turns the comparator outputs into a registered binary code. The `pd` pin gates every bias but the reference branch of the bias DAC, which keeps sinking the 10 uA at `iref`, and holds the capacitors in a known state.

Every figure below comes from a recorded run, and the line under each table or figure names that run and its netlist: the extracted core (the filter core `fcore` as drawn in Magic and extracted, the other blocks on their schematics), the schematic, or the real-number model.

## Pins

The filter macro `metquad`, the flash ADC `adc6` and the encoder `enc6` are three blocks with their own pins. The filter runs on vdda, the ADC on its own supply pin at the same voltage, and the encoder on vccd, so the filter's power figures count the filter alone.

### Filter, `metquad`

| Pin | Direction | Function | Domain |
|---|---|---|---|
| `vsense` | input | sensed core supply, AC-coupled through the input capacitor of gm_in | vdda |
| `code[3:0]` | input | tuning code; the DAC sets I02 = I03 = (code + 1) units and I01 = 2 I02 | vdda |
| `iref` | input | reference current into the bias DAC | vdda |
| `pd` | input | power-down when high: every bias off but the reference branch, which keeps sinking the 10 uA at iref; capacitors held | vdda |
| `hp` | output | high-pass current, into 1 kOhm to the ADC's mid-supply | vdda |
| `bp` | output | band-pass current, into the ADC input | vdda |
| `lp` | output | low-pass current, into 1 kOhm to the ADC's mid-supply | vdda |
| `vdda` | supply | filter supply | vdda |
| `vssa` | ground | ground of the filter and the ADC | vdda |

### Flash ADC, `adc6`

| Pin | Direction | Function | Domain |
|---|---|---|---|
| `in` | input | band-pass current into the 1 kOhm termination to mid-supply | ADC supply |
| `clk` | input | sample clock, 250 MS/s | ADC supply |
| `pd` | input | power-down when high | ADC supply |
| `th[62:0]` | output | comparator outputs to the encoder | ADC supply |
| `vdda` | supply | ADC supply, its own pin at the filter's voltage | ADC supply |
| `vssa` | ground | ground | ADC supply |

### Encoder, `enc6`

| Pin | Direction | Function | Domain |
|---|---|---|---|
| `clk` | input | the ADC clock | vccd |
| `rst_n` | input | reset, active low | vccd |
| `th[62:0]` | input | thermometer code; registered on the clock edge after the one that made it | vccd |
| `dout[5:0]` | output | binary code, registered | vccd |

## Operating conditions

| Condition | Range |
|---|---|
| Filter supply vdda | 1.71 to 1.89 V |
| ADC supply | equal to vdda, on its own pin |
| Encoder supply vccd | 1.71 to 1.89 V |
| Temperature | 0 to 105 C |
| Reference current into iref | 10 uA |
| Tuning code | 0 to 15 |

Every figure is taken at one of five corners of process, supply and temperature. Resistors and capacitors take the kit's high or low corner where the table says so, and their typical values otherwise.

| Corner | Process | vdda and ADC supply | vccd | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt_1v80_27 | tt | 1.80 V | 1.80 V | 27 C | typical |
| ss_1v71_0 | ss | 1.71 V | 1.71 V | 0 C | resistors high, capacitors high |
| ss_1v71_105 | ss | 1.71 V | 1.71 V | 105 C | resistors high, capacitors high |
| fs_1v71_0 | fs | 1.71 V | 1.71 V | 0 C | resistors high, capacitors high |
| ff_1v89_105 | ff | 1.89 V | 1.89 V | 105 C | resistors low, capacitors low |

## Results

Limits of binding and stretch rows are the specification's, and project rows carry the project's own. A blank cell is a corner at which the row is not specified or was not run. A sampled row gives the low and high ends of 3 sigma over its mismatch samples. Met is signoff's verdict on the recorded runs, and a row that signoff could not measure is marked as having no value. A row marked schematic simulates no drawn block, so its figures are schematic figures in both views.

### Extracted core

| Row | Spec | tt_1v80_27 (typical) | ss_1v71_0 | ss_1v71_105 | fs_1v71_0 | ff_1v89_105 | Met |
|---|---|---|---|---|---|---|---|
| `f0_code15` (3 sigma of 16 samples) | at least 100 MHz | 180 to 239 | 108 to 146 | 124 to 145 | 103 to 138 | 221 to 258 | yes |
| `q_code8` (3 sigma of 16 samples) | 1.6 to 2.4 | 1.66 to 2.62 | 1.08 to 1.39 | 1.29 to 1.60 | 1.12 to 1.46 | 2.17 to 12.4 | **no** |
| `noise_code8` | at most 20 nV/rtHz | 12.5 | 11.0 | 15.3 | 11.8 | 18.0 | yes |
| `thd_code8` | at most -40 dBc | -31.3 | -30.6 | -32.8 | -22.1 | -34.4 | **no** |
| `wakeup_code8` | at most 300 ns | 140 | 153 | 186 | 183 | 79.9 | yes |
| `pd_current` | at most 5 uA |  |  |  |  | 4.50 | yes |
| `active_power` | at most 6 mW | 4.75 |  |  |  |  | yes |
| `selectivity_typical` | at least 10 dB | 15.9 |  |  |  |  | yes |
| `selectivity` | at least 10 dB | 15.9 | 10.1 | 12.1 | 11.4 | 21.1 | yes |
| `loop_damping` | at most 3.0 | 1.21 | 0.667 | 0.800 | 0.769 | 2.75 | yes |
| `loop_damping_codes` | at most 3.0 | no value | no value | no value | no value | no value | **no value** |
| `model_f0` (model against the transistors) | at most 5 % | 0.348 | 1.76 | 1.50 | 0.936 | 0.434 | yes |
| `logic_bench` (RTL in Icarus) | at most 0 | 0.00 |  |  |  |  | yes |
| `logic_reset` (RTL in Icarus) | at most 0 | 0.00 |  |  |  |  | yes |
| `flow_setup` (routed encoder) | at least 0 ns | 0.193 |  |  |  |  | yes |
| `flow_hold` (routed encoder) | at least 0 ns | 0.179 |  |  |  |  | yes |
| `flow_violations` (routed encoder) | at most 0 | 0.00 |  |  |  |  | yes |
| `f0_code0` (stretch) | at most 20 MHz | 31.7 |  |  |  |  | **no** |
| `notch_depth` (stretch) | at least 30 dB | 4.83 |  |  |  |  | **no** |
| `vret_shift` (project) | at most 10 mV | 2.76 | 5.46 | 3.98 | 3.41 | 1.61 | yes |
| `vret_trim_kick` (project) | at most 0.3 | 9.50e-05 | 1.13e-04 | 1.01e-04 | 6.80e-05 | 1.09e-04 | yes |
| `q_code0` (project) | 1.6 to 2.4 | 63.9 | 5.11 | 12.8 | 12.2 | 3.12 | **no** |
| `loop_ring` (project) | at most 3.0 | 1.04 | 1.56 | 1.11 | 1.17 | 2.70 | yes |
| `conveyor_x_low` (project) | at least 0.85 | 0.608 | 0.417 | 0.588 | 0.472 | 0.901 | **no** |
| `conveyor_x_high` (project) | at most 1.15 | 1.07 | 0.721 | 1.12 | 1.03 | 2.37 | **no** |
| `conveyor_margin` (project) | at least 50 mV | -0.653 | -10.6 | -107 | -100 | -143 | **no** |
| `conveyor_lag` (project) | at most 10 deg | 14.9 | 11.2 | 13.7 | 12.6 | 18.4 | **no** |
| `dac_i01_ratio` (project, schematic) | at most 2 % | 8.17e-05 | 0.0759 | 0.0686 | 0.0942 | 0.0688 | yes |
| `adc_offset` (3 sigma of 16 samples, project, schematic) | -2.08 to 2.08 mV | -2.51 to 2.01 | -2.48 to 1.98 |  |  |  | **no** |
| `adc_tone_low` (project, schematic) | at least 0.97 | 0.995 | 1.04 | 1.06 | 1.07 | 0.968 | **no** |
| `adc_tone_high` (project, schematic) | at most 1.08 | 1.11 | 1.13 | 1.12 | 1.12 | 1.07 | **no** |
| `adc_input_node` (project, schematic) | at most 100 fF | 234 | 201 | 285 | 277 | 294 | **no** |

Run `signoff run signoff/metquad.toml` (09:56 UTC), finished on 2026-12-25 and recorded at checkout cf844433a2. Netlist: extracted core (`fcore` from the drawn layout, `adc_comp`, `bias_dac`, `gm_in` and `pd_ctrl` on their schematics).

Rows without a value, with signoff's reason:

- `loop_damping_codes`: 1 of 5 runs gave no value: at ff_1v89_105, no line 'q_ring_worst = number' was printed

### Schematic

| Row | Spec | tt_1v80_27 (typical) | ss_1v71_0 | ss_1v71_105 | fs_1v71_0 | ff_1v89_105 | Met |
|---|---|---|---|---|---|---|---|
| `f0_code15` (3 sigma of 16 samples) | at least 100 MHz | 246 to 323 | 132 to 184 | 155 to 185 | 122 to 171 | 297 to 354 | yes |
| `q_code8` (3 sigma of 16 samples) | 1.6 to 2.4 | 0.949 to 1.35 | 0.745 to 1.06 | 0.796 to 1.07 | 0.734 to 1.02 | 1.86 to 3.19 | **no** |
| `noise_code8` | at most 20 nV/rtHz | 13.3 | 11.5 | 16.1 | 12.4 | 19.3 | yes |
| `thd_code8` | at most -40 dBc | -32.1 | -30.6 | -33.2 | -22.7 | -43.2 | **no** |
| `wakeup_code8` | at most 300 ns | 139 | 145 | 183 | 184 | 143 | yes |
| `pd_current` | at most 5 uA |  |  |  |  | 4.45 | yes |
| `active_power` | at most 6 mW | 4.74 |  |  |  |  | yes |
| `loop_damping` | at most 3.0 | 0.677 | 0.475 | 0.547 | 0.561 | 1.36 | yes |
| `loop_damping_codes` | at most 3.0 | 16.2 | 3.47 | 6.17 | 4.29 | no value | **no** |
| `f0_code0` (stretch) | at most 20 MHz | 39.9 | 22.4 | 30.6 | 36.0 | 84.1 | **no** |
| `notch_depth` (stretch) | at least 30 dB | 2.64 |  |  |  |  | **no** |
| `q_code0` (project) | 1.6 to 2.4 | 6.86 | 3.27 | 5.12 | 4.07 | 4.75 | **no** |
| `loop_ring` (project) | at most 3.0 | 1.12 | 2.38 | 1.81 | 1.77 | 1.11 | yes |

Runs `make tb CORNER=tt_1v80_27 VIEW=sch` (07:01 UTC), `make tb CORNER=ss_1v71_0 VIEW=sch` (07:02 UTC), `make tb CORNER=ss_1v71_105 VIEW=sch` (07:03 UTC), `make tb CORNER=fs_1v71_0 VIEW=sch` (07:04 UTC) and `make tb CORNER=ff_1v89_105 VIEW=sch` (07:05 UTC), finished on 2026-12-25 and recorded at checkout 62880ae5f4. Netlist: schematic (every block on its schematic: `bias_dac`, `fcore`, `gm_in` and `pd_ctrl`). Not run in this view: `selectivity_typical`, `selectivity`, `model_f0`, `logic_bench`, `logic_reset`, `flow_setup`, `flow_hold`, `flow_violations`, `vret_shift`, `vret_trim_kick`, `conveyor_x_low`, `conveyor_x_high`, `conveyor_margin`, `conveyor_lag`, `dac_i01_ratio`, `adc_offset`, `adc_tone_low`, `adc_tone_high` and `adc_input_node`.

Rows without a value, with signoff's reason:

- `loop_damping_codes` at ff_1v89_105: the bench printed no figure for it

### Schematic against extracted

Worst value of each row over the corners recorded in both views, from the runs named above. The core's schematic holds no wiring capacitance, so its f0 comes out higher than that of the extracted core.

| Row | Spec | Extracted core, worst | Schematic, worst | Corners |
|---|---|---|---|---|
| `f0_code15` | at least 100 MHz | 103 at fs_1v71_0 | 122 at fs_1v71_0 | all 5 |
| `q_code8` | 1.6 to 2.4 | 12.4 at ff_1v89_105 | 0.734 at fs_1v71_0 | all 5 |
| `noise_code8` | at most 20 nV/rtHz | 18.0 at ff_1v89_105 | 19.3 at ff_1v89_105 | all 5 |
| `thd_code8` | at most -40 dBc | -22.1 at fs_1v71_0 | -22.7 at fs_1v71_0 | all 5 |
| `wakeup_code8` | at most 300 ns | 186 at ss_1v71_105 | 184 at fs_1v71_0 | all 5 |
| `pd_current` | at most 5 uA | 4.50 at ff_1v89_105 | 4.45 at ff_1v89_105 | ff_1v89_105 |
| `active_power` | at most 6 mW | 4.75 at tt_1v80_27 | 4.74 at tt_1v80_27 | tt_1v80_27 |
| `loop_damping` | at most 3.0 | 2.75 at ff_1v89_105 | 1.36 at ff_1v89_105 | all 5 |
| `f0_code0` | at most 20 MHz | 31.7 at tt_1v80_27 | 39.9 at tt_1v80_27 | tt_1v80_27 |
| `notch_depth` | at least 30 dB | 4.83 at tt_1v80_27 | 2.64 at tt_1v80_27 | tt_1v80_27 |
| `q_code0` | 1.6 to 2.4 | 63.9 at tt_1v80_27 | 6.86 at tt_1v80_27 | all 5 |
| `loop_ring` | at most 3.0 | 2.70 at ff_1v89_105 | 2.38 at ss_1v71_0 | all 5 |

### Notes on rows

- `pd_current` counts vdda alone. The 10 uA into `iref` keeps flowing in power-down.
- `loop_damping_codes` is missed. After a kick the low codes hold an oscillation that does not decay: code 0 at typical process (codes 0 and 1 at 1.71 V and 105 C), codes 0 to 4 at ff_1v89_105 (code 0 with high resistors and capacitors), codes 0 and 1 at ff, 1.71 V and 0 C, and codes 0 to 2 at ff, 1.89 V and 0 C. Code 0 at ss_1v71_105 loses under 4% of its swing in 5 us. These cases were seen on the extracted core with nominal devices, in transients of 1.2 us (5 us at ss_1v71_105) after the `ring` bench's own kick (development runs, 2026-12-25). On the schematic, codes 0 and 1 at ff_1v89_105 hold an oscillation the same way. The `ring` bench compares two windows two periods apart, so an oscillation that keeps its size can pass there as a slow decay with a large ring-down Q.

### Rows

| Row | Kind | Measures |
|---|---|---|
| `f0_code15` | binding | band-pass centre frequency at code 15, untrimmed, with mismatch; extracted core |
| `q_code8` | binding | band-pass Q at code 8, untrimmed, with mismatch; extracted core |
| `noise_code8` | binding | input-referred noise at f0, code 8, from .noise |
| `thd_code8` | binding | band-pass THD for a 20 mV peak input at f0, code 8, transient |
| `wakeup_code8` | binding | power-down release to band-pass amplitude within 1 dB of settled, code 8 |
| `pd_current` | binding | supply current in power-down |
| `active_power` | binding | active power at code 15 |
| `selectivity_typical` | binding | whole macro and flash ADC on transistors: a supply tone at f0 of code 8 against an equal tone two octaves below, seen in the ADC codes |
| `selectivity` | binding | whole macro and flash ADC on transistors: a supply tone at f0 of code 8 against an equal tone two octaves below, seen in the ADC codes |
| `loop_damping` | binding | the biquad's loop stays damped at the highest code, where conveyor excess phase is largest |
| `loop_damping_codes` | binding | largest ring-down Q over all 16 codes after a kick, missing when the ringing of any code does not decay: an AC peak alone can come from a loop that oscillates |
| `model_f0` | binding | real-number model's band-pass f0 against the transistors at codes 0, 8 and 15, worst of Icarus and Verilator |
| `logic_bench` | binding | self-checking bench of the ADC encoder against its reference model |
| `logic_reset` | binding | outputs unknown after reset in Icarus |
| `flow_setup` | binding | worst setup slack of the routed encoder at the slow and fast corners with 5% derate |
| `flow_hold` | binding | worst hold slack of the routed encoder at the slow and fast corners with 5% derate |
| `flow_violations` | binding | detailed-route DRC violations of the routed encoder |
| `f0_code0` | stretch | band-pass centre frequency at code 0 |
| `notch_depth` | stretch | depth of LP plus HP tied together |
| `vret_shift` | project | vret moves at most 10 mV when a 17 uA gm_in offset current returns through x3 |
| `vret_trim_kick` | project | swing of the vret trim node 0.5 us after a 20 ns kick over its swing just after, so the trim servo is shown damped |
| `q_code0` | project | band-pass Q at code 0 in the code-8 window, so Q stays fixed while f0 moves |
| `loop_ring` | project | Q from the ring-down after a kick at code 15; missing when the ringing does not decay |
| `conveyor_x_low` | project | smallest x-stage quiescent current of any conveyor over the DAC current of its bias diodes, codes 0, 8 and 15 |
| `conveyor_x_high` | project | largest x-stage quiescent current of any conveyor over the DAC current of its bias diodes, codes 0, 8 and 15 |
| `conveyor_margin` | project | smallest Vds - Vdsat of any conducting conveyor device that is not a diode, codes 0, 8 and 15, in the drawn core |
| `conveyor_lag` | project | largest excess phase of one conveyor at f0 of code 8, each measured alone into its load in the core, conveyors on their schematic |
| `dac_i01_ratio` | project | I01 against twice I02 over codes 0 to 15, so conveyor 1 runs at twice the bias of conveyors 2 and 3 |
| `adc_offset` | project | flash comparator offset referred to the ADC input, middle of nine averaged comparators, within a third of the 6.25 mV LSB |
| `adc_tone_low` | project | ADC transfer from 25 to 180 MHz against 1 MHz, middle comparator |
| `adc_tone_high` | project | ADC transfer from 25 to 180 MHz against 1 MHz, middle comparator |
| `adc_input_node` | project | termination, buffer gate branch, injector and wiring at the ADC input, at 100 and 180 MHz, so that it stays within the filter's load model |

## Code sweep

### f0 and Q against code at tt_1v80_27

![f0 and Q against code](sweep_tt_1v80_27.png)

*Figure 1.* f0 and Q against code. Plotted from the recorded `sweep_tt_1v80_27.csv` (written by scripts/sweep.tcl (make sweep) from signoff sim runs of the sweep bench at tt_1v80_27 on 2026-12-25, the filter core drawn and extracted, the other blocks on their schematics, nominal devices).

| Code | f0 (MHz) | Q |
|---|---|---|
| 0 | 31.66 | 63.94 |
| 1 | 50.96 | 10.69 |
| 2 | 67.32 | 6.558 |
| 3 | 82.16 | 4.86 |
| 4 | 95.95 | 3.875 |
| 5 | 109 | 3.225 |
| 6 | 121.5 | 2.768 |
| 7 | 133.5 | 2.425 |
| 8 | 145.1 | 2.156 |
| 9 | 156.4 | 1.939 |
| 10 | 167.3 | 1.76 |
| 11 | 177.9 | 1.611 |
| 12 | 188.1 | 1.485 |
| 13 | 197.9 | 1.377 |
| 14 | 207.1 | 1.284 |
| 15 | 215.7 | 1.205 |

Recorded in `sweep_tt_1v80_27.csv`: written by scripts/sweep.tcl (make sweep) from signoff sim runs of the sweep bench at tt_1v80_27 on 2026-12-25, the filter core drawn and extracted, the other blocks on their schematics, nominal devices.

## Waveforms and layout

![Band-pass response at codes 0, 8 and 15](bandpass_tt_1v80_27.png)

*Figure 2.* Band-pass response at codes 0, 8 and 15. Bench `ac` at tt_1v80_27 on the extracted core, nominal devices, run on 2026-12-25 08:46 UTC by `signoff sim signoff/metquad.toml ac thd wakeup --corner tt_1v80_27 --samples 0 --out build/plots/run -j 2`.

![Spectrum of the band-pass output at code 8 for a 20 mV peak tone at f0, over 31 periods (512 samples, no window)](thd_spectrum_tt_1v80_27.png)

*Figure 3.* Spectrum of the band-pass output at code 8 for a 20 mV peak tone at f0, over 31 periods (512 samples, no window). Bench `thd` at tt_1v80_27 on the extracted core, nominal devices, run on 2026-12-25 08:46 UTC by `signoff sim signoff/metquad.toml ac thd wakeup --corner tt_1v80_27 --samples 0 --out build/plots/run -j 2`.

![Band-pass output after pd falls at code 8, with a 20 mV tone at f0 on vsense](wakeup_tt_1v80_27.png)

*Figure 4.* Band-pass output after pd falls at code 8, with a 20 mV tone at f0 on vsense; the red line marks where the swing stays within 1 dB of its settled value. Bench `wakeup` at tt_1v80_27 on the extracted core, nominal devices, run on 2026-12-25 08:46 UTC by `signoff sim signoff/metquad.toml ac thd wakeup --corner tt_1v80_27 --samples 0 --out build/plots/run -j 2`.

![The drawn filter core fcore](fcore_layout.png)

*Figure 5.* The filter core `fcore` as drawn: the three conveyors and the block of hold switches and leads side by side, above the array of MIM units of C2 and C3, C3's units at its centre. Drawn by `make layout` and pictured by `make layout-png` from the layout, not from a simulation.

## Flash ADC

### Static linearity at tt_1v80_27

| Figure | Value |
|---|---|
| LSB | 6.044 mV |
| Largest DNL | 0.2938 LSB |
| Largest INL | 1.336 LSB |
| Missing codes | 0 |
| Backward steps | 0 |

Recorded in `adc_ramp_tt_1v80_27.txt`: generated by scripts/adc_ramp.tcl (make adc-ramp) from signoff sim scripts/adc.toml adc_ramp --corner tt_1v80_27 --samples 0 --out build/adc_ramp/tt_1v80_27 on 2026-12-25, schematic, nominal devices. Endpoint fit over transitions 1 to 63; the ramp moves 0.4 LSB a clock period, so each transition is placed within 0.2 LSB.

## Crossings

Each block's shortest bench also ran at 11 crossings of the specification's ranges that the corners do not name, on the extracted core (`fcore` from its layout, the other blocks on their schematics) with nominal devices. The `noise` bench also ran with every block on its schematic. Recorded in `crossings.csv`: generated by scripts/crossings.tcl on 2026-12-25 from signoff sim scripts/crossings.toml BENCH --corner NAME --samples 0, nominal devices, with --schematic in view schematic; in view extracted signoff says: Schematic of bias_dac, gm_in; Schematic of bias_dac, pd_ctrl, gm_in; Schematic of adc_comp.

| Row | Bench | Crossing | Netlist | Value | Spec |
|---|---|---|---|---|---|
| `noise_code8` | noise | ff_1v89_105_rchigh | extracted | 20.4 nV/rtHz | at most 20 nV/rtHz |
| `noise_code8` | noise | ff_1v89_105_rchigh | schematic | 22.6 nV/rtHz | at most 20 nV/rtHz |
| `wakeup_code8` | wakeup | sf_1v71_0 | extracted | 491 ns | at most 300 ns |
| `pd_current` | pd | fs_1v71_105 | extracted | 5.57 uA | at most 5 uA |
| `noise_code8` | noise | fs_1v71_105 | schematic | 20.1 nV/rtHz | at most 20 nV/rtHz |

Project and stretch rows missed at the crossings:

- `f0_code0` (stretch) at 11 of 11
- `q_code0` (project) at 11 of 11
- `noise_code8_rchigh` (project) at 1 of 11

## Model

These figures come from simulations of the real-number SystemVerilog model, not from transistors. The model is fitted at each corner from block runs of the extracted core, and the row model_f0 above compares its band-pass f0 with the transistors at codes 0, 8 and 15.

### f0 and Q against code

| Code | f0 (MHz), tt_1v80_27 | Q, tt_1v80_27 | f0 (MHz), ss_1v71_0 | Q, ss_1v71_0 | f0 (MHz), ss_1v71_105 | Q, ss_1v71_105 | f0 (MHz), fs_1v71_0 | Q, fs_1v71_0 | f0 (MHz), ff_1v89_105 | Q, ff_1v89_105 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 31.7 | 69.1 | 18.2 | 5.07 | 24.7 | 14.9 | 28.7 | 11.8 | 63.8 | 3.16 |
| 1 | 50.9 | 10.8 | 30.5 | 3.42 | 40.3 | 6.31 | 44.5 | 5.30 | 87.5 | 4.83 |
| 2 | 67.3 | 6.61 | 41.7 | 2.77 | 53.6 | 4.21 | 57.6 | 3.64 | 106 | 7.91 |
| 3 | 82.1 | 4.79 | 52.4 | 2.35 | 65.4 | 3.21 | 68.8 | 2.79 | 122 | 14.4 |
| 4 | 95.7 | 3.84 | 62.3 | 2.02 | 76.1 | 2.60 | 78.5 | 2.26 | 136 | 60.1 |
| 5 | 109 | 3.25 | 71.3 | 1.76 | 85.9 | 2.18 | 87.2 | 1.91 | 149 | 33.9 |
| 6 | 121 | 2.75 | 80.0 | 1.56 | 95.1 | 1.88 | 94.6 | 1.65 | 161 | 14.1 |
| 7 | 133 | 2.42 | 88.0 | 1.38 | 103 | 1.65 | 101 | 1.45 | 172 | 9.26 |
| 8 | 145 | 2.14 | 95.6 | 1.24 | 110 | 1.44 | 106 | 1.29 | 183 | 6.82 |
| 9 | 156 | 1.93 | 103 | 1.11 | 115 | 1.28 | 110 | 1.16 | 192 | 5.56 |
| 10 | 167 | 1.74 | 110 | 1.02 | 122 | 1.17 | 114 | 1.06 | 202 | 4.76 |
| 11 | 178 | 1.61 | 114 | 0.910 | 126 | 1.07 | 117 | 0.974 | 211 | 4.13 |
| 12 | 189 | 1.49 | 120 | 0.836 | 129 | 0.976 | 120 | 0.917 | 220 | 3.67 |
| 13 | 198 | 1.37 | 123 | 0.763 | 132 | 0.908 | 121 | 0.855 | 228 | 3.30 |
| 14 | 208 | 1.29 | 126 | 0.698 | 132 | 0.834 | 123 | 0.813 | 236 | 2.98 |
| 15 | 218 | 1.21 | 127 | 0.638 | 134 | 0.780 | 124 | 0.773 | 244 | 2.73 |

Model figures, recorded in `sweep_model_tt_1v80_27.csv`: written by scripts/sweep.tcl (make sweep VIEW=model CORNER=tt_1v80_27) on 2026-12-25 from Verilator runs of the real-number model with the fitted table results/model_tt_1v80_27.csv; model figures, not transistor figures, and in the files of the same name at the other corners.

### Code 8

| Corner | BP gain at f0 (mS) | Input noise (nV/rtHz) | Wake-up (ns) |
|---|---|---|---|
| tt_1v80_27 | 3.33 | 12.7 | 150 |
| ss_1v71_0 | 1.96 | 10.9 | 154 |
| ss_1v71_105 | 2.06 | 15.4 | 195 |
| fs_1v71_0 | 1.97 | 11.9 | 251 |
| ff_1v89_105 | 8.19 | 18.1 | 170 |

Model figures from the same sweeps. The model's wake-up holds the input path's release delay from its block run and adds the biquad's own settling, so it differs from the transistor figure of the row wakeup_code8.

### Band-pass output through the 6-bit quantiser, code 8

| Corner | Tone (MHz) | SNDR (dB) | SFDR (dB) | ENOB (bits) |
|---|---|---|---|---|
| tt_1v80_27 | 144.8212 | 28.60 | 40.06 | 4.46 |
| ss_1v71_0 | 95.6268 | 23.49 | 33.94 | 3.61 |
| ss_1v71_105 | 109.5734 | 24.63 | 34.02 | 3.80 |
| fs_1v71_0 | 106.0944 | 23.60 | 33.84 | 3.63 |
| ff_1v89_105 | 182.5104 | 34.86 | 53.92 | 5.50 |

Model figures, recorded in `spectrum_model_tt_1v80_27.csv`: generated by scripts/spectrum.tcl (make spectrum CORNER=tt_1v80_27) on 2026-12-25 from a Verilator run of the real-number model with the fitted table results/model_tt_1v80_27.csv: model figures, not transistor figures, and in the files of the same name at the other corners.

### Fitted tables

The fitted parameters of each code (f0, Q, output gains, input noise, wake-up, DAC current, Rx, z gains and lag of each conveyor, node capacitances) are in `model_ff_1v89_105.csv`, `model_fs_1v71_0.csv`, `model_ss_1v71_0.csv`, `model_ss_1v71_105.csv` and `model_tt_1v80_27.csv`.

## Other recorded tables

### comparator_delay.csv

| corner | delay_lsb_ns | delay_full_ns |
|---|---|---|
| tt_1v80_27 | 0.2981 | 0.2044 |
| ss_1v71_0 | 0.3788 | 0.2524 |
| ss_1v71_105 | 0.4117 | 0.2666 |
| fs_1v71_0 | 0.3359 | 0.2194 |
| ff_1v89_105 | 0.2681 | 0.1788 |

Recorded in `comparator_delay.csv`: written by scripts/comp_delay.tcl (make comp-delay) from signoff sim runs of the adc_comp bench on 2026-12-25, schematic, nominal devices; delay_lsb_ns is the slower of a one-LSB step up and down, delay_full_ns the fastest of the one-LSB and full-scale steps, both from the clock's rising edge to q at half supply.
