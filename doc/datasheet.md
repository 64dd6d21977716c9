<!-- written by scripts/datasheet.tcl (make datasheet) from results/ and signoff/metquad.toml; edit the script, not this file -->

# Metquad datasheet

Metquad is a power-gated band-pass filter macro for the on-die supply-noise monitor of a server processor, built with the 1.8 V devices of SKY130. It senses a core supply through a MIM capacitor, turns it into a current in a degenerated PMOS transconductor (`gm_in`) and filters that current in a current-mode biquad of three current-controlled conveyors (CCCII) and two grounded capacitors. A 4-bit code sets the conveyors' bias and so the centre frequency f0, while Q is set by the capacitor ratio, sqrt(C2/C3) = 2 by design. The band-pass current drives a 6-bit flash ADC (`adc6`) through its 1 kOhm termination, and the encoder `enc6` turns the comparator outputs into a registered binary code. The `pd` pin gates every bias and holds the capacitors in a known state.

Every figure below comes from a recorded run, and the line under each table or figure names that run and its netlist: the extracted core (the filter core `fcore` as drawn in Magic and extracted, the other blocks on their schematics), the schematic, or the real-number model.

## Pins

The filter macro `metquad`, the flash ADC `adc6` and the encoder `enc6` are three blocks with their own pins. The filter runs on vdda, the ADC on its own supply pin at the same voltage, and the encoder on vccd, so the filter's power figures count the filter alone.

### Filter, `metquad`

| Pin | Direction | Function | Domain |
|---|---|---|---|
| `vsense` | input | sensed core supply, AC-coupled through the input capacitor of gm_in | vdda |
| `code[3:0]` | input | tuning code; the DAC sets I02 = I03 = (code + 1) units and I01 = 2 I02 | vdda |
| `iref` | input | reference current into the bias DAC | vdda |
| `pd` | input | power-down when high: every bias off, capacitors held | vdda |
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
| `model_f0` (model against the transistors) | at most 5 % | no value | no value | no value | no value | no value | **no value** |
| `logic_bench` (RTL in Icarus) | at most 0 | no value |  |  |  |  | **no value** |
| `logic_reset` (RTL in Icarus) | at most 0 | no value |  |  |  |  | **no value** |
| `flow_setup` (routed encoder) | at least 0 ns | no value |  |  |  |  | **no value** |
| `flow_hold` (routed encoder) | at least 0 ns | no value |  |  |  |  | **no value** |
| `flow_violations` (routed encoder) | at most 0 | no value |  |  |  |  | **no value** |
| `f0_code0` (stretch) | at most 20 MHz | 31.7 |  |  |  |  | **no** |
| `notch_depth` (stretch) | at least 30 dB | 4.83 |  |  |  |  | **no** |
| `vret_shift` (project) | at most 10 mV | 2.76 | 5.46 | 3.98 | 3.41 | 1.61 | yes |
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

Run `signoff run signoff/metquad.toml` (06:51 UTC), finished on 2026-12-25 and recorded at checkout 62880ae5f4. Netlist: extracted core (`fcore` from the drawn layout, `adc_comp`, `bias_dac`, `gm_in` and `pd_ctrl` on their schematics). Not run in this view: `vret_trim_kick`.

Rows without a value, with signoff's reason:

- `loop_damping_codes`: 1 of 5 runs gave no value: at ff_1v89_105, no line 'q_ring_worst = number' was printed
- `model_f0`: there is no [[bench]] named model yet
- `logic_bench`: there is no [[bench]] named logic yet
- `logic_reset`: there is no [[bench]] named logic yet
- `flow_setup`: there is no [[bench]] named flow yet
- `flow_hold`: there is no [[bench]] named flow yet
- `flow_violations`: there is no [[bench]] named flow yet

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

Each block's shortest bench also ran at 11 crossings of the specification's ranges that the corners do not name, on the extracted core (`fcore` from its layout, the other blocks on their schematics) with nominal devices. Recorded in `crossings.csv`: generated by scripts/crossings.tcl on 2026-12-25 from signoff sim scripts/crossings.toml BENCH --corner NAME --samples 0, nominal devices; signoff says: Schematic of bias_dac, gm_in; Schematic of bias_dac, pd_ctrl, gm_in; Schematic of adc_comp.

| Row | Bench | Crossing | Value | Spec |
|---|---|---|---|---|
| `wakeup_code8` | wakeup | sf_1v71_0 | 491 ns | at most 300 ns |
| `pd_current` | pd | fs_1v71_105 | 5.57 uA | at most 5 uA |

Project and stretch rows missed at the crossings:

- `f0_code0` (stretch) at 11 of 11
- `q_code0` (project) at 11 of 11

## Model

These figures come from simulations of the real-number SystemVerilog model, not from transistors.

### model_ff_1v89_105.csv

| code | f0_hz | q | gain_lp_s | gain_bp_s | gain_hp_s | noise_v_rthz | wake_s | i02_ua | rx1_ohm | rx2_ohm | rx3_ohm | z1_c2 | z2_c3 | z3_x1 | lag1_deg | lag2_deg | lag3_deg | c2_ff | c3_ff | damped |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 6.384e+07 | 3.16 | 0.001752 | 0.003363 | 0.001906 | 1.173e-08 | 4.053e-07 | 7.049 | 1106 | 2482 | 2482 | 1.21 | 1.211 | 1.214 | 18.48 | 27.04 | 23.81 | 2153 | 738.5 | 0 |
| 1 | 8.755e+07 | 4.832 | 0.001787 | 0.00532 | 0.001975 | 1.279e-08 | 3.724e-07 | 14 | 780 | 1752 | 1751 | 1.149 | 1.15 | 1.151 | 18.75 | 25.73 | 22.53 | 2175 | 759.8 | 0 |
| 2 | 1.062e+08 | 7.914 | 0.001753 | 0.008628 | 0.001957 | 1.375e-08 | 3.394e-07 | 20.94 | 633.7 | 1425 | 1424 | 1.117 | 1.117 | 1.118 | 19.02 | 25.22 | 22.05 | 2191 | 776.1 | 0 |
| 3 | 1.22e+08 | 14.41 | 0.001821 | 0.01645 | 0.002047 | 1.46e-08 | 3.065e-07 | 27.89 | 546.5 | 1231 | 1230 | 1.095 | 1.095 | 1.096 | 19.23 | 24.94 | 21.79 | 2205 | 789.7 | 0 |
| 4 | 1.36e+08 | 60.14 | 0.001851 | 0.07022 | 0.00209 | 1.537e-08 | 2.735e-07 | 34.82 | 487.4 | 1099 | 1099 | 1.078 | 1.079 | 1.08 | 19.4 | 24.77 | 21.64 | 2218 | 802.2 | 0 |
| 5 | 1.489e+08 | 33.88 | 0.001825 | 0.0392 | 0.002068 | 1.609e-08 | 2.406e-07 | 41.76 | 444.1 | 1003 | 1003 | 1.066 | 1.066 | 1.067 | 19.59 | 24.7 | 21.58 | 2228 | 812.3 | 1 |
| 6 | 1.609e+08 | 14.05 | 0.001836 | 0.01643 | 0.002087 | 1.675e-08 | 2.077e-07 | 48.69 | 410.7 | 928.8 | 929.5 | 1.056 | 1.056 | 1.057 | 19.75 | 24.66 | 21.54 | 2239 | 823.2 | 1 |
| 7 | 1.719e+08 | 9.255 | 0.001818 | 0.01078 | 0.002074 | 1.736e-08 | 1.747e-07 | 55.63 | 384 | 869.9 | 870.9 | 1.047 | 1.047 | 1.048 | 19.88 | 24.63 | 21.51 | 2249 | 832.4 | 1 |
| 8 | 1.825e+08 | 6.823 | 0.001869 | 0.008196 | 0.002135 | 1.794e-08 | 1.418e-07 | 62.55 | 362.1 | 822 | 823.1 | 1.04 | 1.04 | 1.041 | 20.04 | 24.65 | 21.53 | 2258 | 841.6 | 1 |
| 9 | 1.924e+08 | 5.561 | 0.001862 | 0.006684 | 0.002132 | 1.848e-08 | 1.413e-07 | 69.48 | 343.8 | 781.9 | 783.3 | 1.034 | 1.034 | 1.035 | 20.17 | 24.66 | 21.54 | 2266 | 849.9 | 1 |
| 10 | 2.019e+08 | 4.764 | 0.001848 | 0.00571 | 0.002122 | 1.9e-08 | 1.409e-07 | 76.41 | 328.2 | 748 | 749.6 | 1.029 | 1.029 | 1.03 | 20.3 | 24.7 | 21.57 | 2274 | 857.2 | 1 |
| 11 | 2.11e+08 | 4.129 | 0.001858 | 0.005003 | 0.002143 | 1.949e-08 | 1.404e-07 | 83.34 | 314.7 | 719 | 720.7 | 1.025 | 1.025 | 1.025 | 20.42 | 24.73 | 21.59 | 2282 | 865.2 | 1 |
| 12 | 2.198e+08 | 3.673 | 0.001868 | 0.004488 | 0.002158 | 1.996e-08 | 1.399e-07 | 90.25 | 302.9 | 693.9 | 695.8 | 1.021 | 1.021 | 1.021 | 20.55 | 24.78 | 21.63 | 2289 | 871.7 | 1 |
| 13 | 2.278e+08 | 3.3 | 0.00187 | 0.004067 | 0.002174 | 2.039e-08 | 1.395e-07 | 97.18 | 292.5 | 672 | 674.1 | 1.018 | 1.017 | 1.017 | 20.63 | 24.78 | 21.63 | 2297 | 878.7 | 1 |
| 14 | 2.358e+08 | 2.982 | 0.001887 | 0.003726 | 0.002202 | 2.082e-08 | 1.39e-07 | 104.1 | 283.3 | 652.8 | 655.2 | 1.015 | 1.014 | 1.014 | 20.74 | 24.82 | 21.66 | 2303 | 885.6 | 1 |
| 15 | 2.436e+08 | 2.728 | 0.001895 | 0.003442 | 0.002223 | 2.123e-08 | 1.385e-07 | 111 | 275.1 | 635.9 | 638.5 | 1.012 | 1.012 | 1.011 | 20.85 | 24.86 | 21.7 | 2309 | 892 | 1 |

Model figures, recorded in `model_ff_1v89_105.csv`: generated by scripts/model.tcl (make model CORNER=ff_1v89_105) from signoff sim signoff/metquad.toml model --corner ff_1v89_105 --out build/model/ff_1v89_105 on 2026-12-25: fitted parameters of the real-number model from block runs of the extracted core, not measured figures; the model's f0 was within 0.43405% of the transistors at codes 0, 8 and 15.

### model_fs_1v71_0.csv

| code | f0_hz | q | gain_lp_s | gain_bp_s | gain_hp_s | noise_v_rthz | wake_s | i02_ua | rx1_ohm | rx2_ohm | rx3_ohm | z1_c2 | z2_c3 | z3_x1 | lag1_deg | lag2_deg | lag3_deg | c2_ff | c3_ff | damped |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.874e+07 | 11.85 | 0.002003 | 0.01547 | 0.002459 | 8.993e-09 | 2.392e-07 | 6.331 | 2023 | 4577 | 4701 | 1.145 | 1.16 | 1.095 | 11.74 | 16.63 | 14.17 | 2661 | 857 | 1 |
| 1 | 4.449e+07 | 5.304 | 0.002044 | 0.007063 | 0.002525 | 9.041e-09 | 2.389e-07 | 12.65 | 1262 | 2882 | 2984 | 1.102 | 1.11 | 1.082 | 12.4 | 16.79 | 14.37 | 2684 | 879.7 | 1 |
| 2 | 5.759e+07 | 3.636 | 0.002053 | 0.00488 | 0.002558 | 9.481e-09 | 2.386e-07 | 18.99 | 960.3 | 2216 | 2290 | 1.079 | 1.085 | 1.069 | 12.87 | 16.99 | 14.57 | 2703 | 898.4 | 1 |
| 3 | 6.883e+07 | 2.791 | 0.002082 | 0.00382 | 0.002618 | 9.946e-09 | 2.383e-07 | 25.3 | 794.4 | 1854 | 1912 | 1.065 | 1.07 | 1.059 | 13.21 | 17.13 | 14.73 | 2719 | 914.4 | 1 |
| 4 | 7.853e+07 | 2.26 | 0.002119 | 0.003166 | 0.002678 | 1.039e-08 | 2.38e-07 | 31.64 | 688 | 1626 | 1675 | 1.054 | 1.058 | 1.051 | 13.42 | 17.19 | 14.8 | 2733 | 929.5 | 1 |
| 5 | 8.722e+07 | 1.914 | 0.002134 | 0.002728 | 0.00273 | 1.08e-08 | 2.377e-07 | 37.95 | 613.7 | 1470 | 1514 | 1.046 | 1.05 | 1.044 | 13.59 | 17.24 | 14.87 | 2747 | 943.3 | 1 |
| 6 | 9.457e+07 | 1.649 | 0.002164 | 0.002401 | 0.002786 | 1.117e-08 | 2.374e-07 | 44.28 | 558.5 | 1357 | 1400 | 1.04 | 1.043 | 1.037 | 13.67 | 17.19 | 14.87 | 2760 | 956.2 | 1 |
| 7 | 1.01e+08 | 1.452 | 0.002183 | 0.002158 | 0.002839 | 1.151e-08 | 2.371e-07 | 50.58 | 515.9 | 1272 | 1316 | 1.034 | 1.037 | 1.031 | 13.71 | 17.12 | 14.86 | 2771 | 967.2 | 1 |
| 8 | 1.061e+08 | 1.289 | 0.002212 | 0.001965 | 0.002903 | 1.183e-08 | 2.368e-07 | 56.93 | 481.8 | 1206 | 1252 | 1.029 | 1.032 | 1.026 | 13.66 | 16.94 | 14.78 | 2781 | 977.8 | 1 |
| 9 | 1.1e+08 | 1.159 | 0.002247 | 0.001811 | 0.00296 | 1.212e-08 | 2.288e-07 | 63.23 | 454 | 1155 | 1205 | 1.025 | 1.027 | 1.02 | 13.53 | 16.67 | 14.64 | 2792 | 989.5 | 1 |
| 10 | 1.142e+08 | 1.061 | 0.002238 | 0.001684 | 0.003014 | 1.239e-08 | 2.208e-07 | 69.54 | 430.9 | 1113 | 1169 | 1.02 | 1.023 | 1.015 | 13.52 | 16.57 | 14.66 | 2802 | 1000 | 1 |
| 11 | 1.166e+08 | 0.9739 | 0.00226 | 0.00158 | 0.003065 | 1.263e-08 | 2.127e-07 | 75.84 | 411.3 | 1080 | 1142 | 1.016 | 1.019 | 1.01 | 13.34 | 16.26 | 14.53 | 2811 | 1010 | 1 |
| 12 | 1.202e+08 | 0.9178 | 0.002209 | 0.001494 | 0.003102 | 1.287e-08 | 2.047e-07 | 82.16 | 394.4 | 1053 | 1122 | 1.013 | 1.015 | 1.006 | 13.37 | 16.2 | 14.62 | 2820 | 1020 | 1 |
| 13 | 1.21e+08 | 0.8557 | 0.002229 | 0.001422 | 0.003143 | 1.308e-08 | 1.967e-07 | 88.45 | 379.8 | 1031 | 1107 | 1.009 | 1.011 | 1.002 | 13.12 | 15.83 | 14.44 | 2830 | 1031 | 1 |
| 14 | 1.229e+08 | 0.8131 | 0.002195 | 0.001361 | 0.003177 | 1.328e-08 | 1.887e-07 | 94.75 | 367 | 1012 | 1098 | 1.006 | 1.007 | 0.9986 | 13.03 | 15.66 | 14.45 | 2839 | 1041 | 1 |
| 15 | 1.239e+08 | 0.7738 | 0.002177 | 0.001308 | 0.003208 | 1.347e-08 | 1.806e-07 | 101 | 355.7 | 997.3 | 1092 | 1.003 | 1.004 | 0.9959 | 12.87 | 15.41 | 14.39 | 2849 | 1052 | 1 |

Model figures, recorded in `model_fs_1v71_0.csv`: generated by scripts/model.tcl (make model CORNER=fs_1v71_0) from signoff sim signoff/metquad.toml model --corner fs_1v71_0 --out build/model/fs_1v71_0 on 2026-12-25: fitted parameters of the real-number model from block runs of the extracted core, not measured figures; the model's f0 was within 0.936295% of the transistors at codes 0, 8 and 15.

### model_ss_1v71_0.csv

| code | f0_hz | q | gain_lp_s | gain_bp_s | gain_hp_s | noise_v_rthz | wake_s | i02_ua | rx1_ohm | rx2_ohm | rx3_ohm | z1_c2 | z2_c3 | z3_x1 | lag1_deg | lag2_deg | lag3_deg | c2_ff | c3_ff | damped |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.821e+07 | 5.066 | 0.002167 | 0.006701 | 0.002412 | 9.864e-09 | 1.579e-07 | 6.298 | 2880 | 6383 | 6450 | 1.043 | 1.048 | 1.026 | 8.587 | 12.32 | 10.59 | 2655 | 852 | 1 |
| 1 | 3.051e+07 | 3.417 | 0.002153 | 0.004687 | 0.002512 | 8.872e-09 | 1.553e-07 | 12.59 | 1696 | 3794 | 3988 | 1.03 | 1.032 | 1.023 | 9.15 | 12.81 | 11.23 | 2676 | 873.6 | 1 |
| 2 | 4.174e+07 | 2.765 | 0.002173 | 0.003856 | 0.002581 | 8.972e-09 | 1.527e-07 | 18.88 | 1242 | 2800 | 2922 | 1.023 | 1.024 | 1.02 | 9.646 | 13.29 | 11.61 | 2695 | 892.6 | 1 |
| 3 | 5.244e+07 | 2.351 | 0.00218 | 0.003309 | 0.00264 | 9.269e-09 | 1.501e-07 | 25.16 | 997.3 | 2265 | 2339 | 1.018 | 1.019 | 1.017 | 10.12 | 13.77 | 11.98 | 2712 | 909.7 | 1 |
| 4 | 6.233e+07 | 2.023 | 0.002214 | 0.002902 | 0.002709 | 9.622e-09 | 1.476e-07 | 31.47 | 842.6 | 1928 | 1974 | 1.015 | 1.016 | 1.014 | 10.48 | 14.14 | 12.26 | 2728 | 925.7 | 1 |
| 5 | 7.134e+07 | 1.765 | 0.002255 | 0.002586 | 0.002771 | 9.981e-09 | 1.45e-07 | 37.75 | 736.1 | 1698 | 1727 | 1.013 | 1.013 | 1.012 | 10.75 | 14.39 | 12.45 | 2745 | 942.4 | 1 |
| 6 | 8e+07 | 1.558 | 0.00229 | 0.002335 | 0.002846 | 1.033e-08 | 1.424e-07 | 44.04 | 658 | 1531 | 1551 | 1.011 | 1.011 | 1.011 | 11.01 | 14.64 | 12.64 | 2761 | 957.8 | 1 |
| 7 | 8.803e+07 | 1.382 | 0.002333 | 0.002127 | 0.002932 | 1.066e-08 | 1.398e-07 | 50.32 | 598.6 | 1406 | 1420 | 1.009 | 1.009 | 1.009 | 11.23 | 14.84 | 12.8 | 2776 | 973.5 | 1 |
| 8 | 9.564e+07 | 1.241 | 0.00236 | 0.001956 | 0.00302 | 1.098e-08 | 1.372e-07 | 56.63 | 551.9 | 1309 | 1320 | 1.008 | 1.008 | 1.008 | 11.42 | 15.01 | 12.93 | 2791 | 988.8 | 1 |
| 9 | 1.026e+08 | 1.113 | 0.002402 | 0.001809 | 0.003126 | 1.128e-08 | 1.379e-07 | 62.91 | 514.4 | 1233 | 1242 | 1.007 | 1.007 | 1.007 | 11.58 | 15.13 | 13.04 | 2807 | 1006 | 1 |
| 10 | 1.097e+08 | 1.016 | 0.002405 | 0.001686 | 0.003228 | 1.157e-08 | 1.385e-07 | 69.2 | 483.7 | 1173 | 1181 | 1.006 | 1.006 | 1.006 | 11.77 | 15.31 | 13.19 | 2822 | 1022 | 1 |
| 11 | 1.141e+08 | 0.9106 | 0.002499 | 0.001579 | 0.003358 | 1.184e-08 | 1.392e-07 | 75.48 | 458.3 | 1125 | 1132 | 1.005 | 1.005 | 1.005 | 11.72 | 15.16 | 13.06 | 2839 | 1040 | 1 |
| 12 | 1.197e+08 | 0.8359 | 0.002508 | 0.001487 | 0.00348 | 1.209e-08 | 1.398e-07 | 81.78 | 436.9 | 1087 | 1093 | 1.004 | 1.005 | 1.005 | 11.82 | 15.2 | 13.11 | 2857 | 1060 | 1 |
| 13 | 1.234e+08 | 0.7633 | 0.002563 | 0.001407 | 0.00361 | 1.233e-08 | 1.404e-07 | 88.05 | 418.8 | 1056 | 1062 | 1.004 | 1.004 | 1.004 | 11.75 | 15.04 | 12.99 | 2875 | 1080 | 1 |
| 14 | 1.261e+08 | 0.6989 | 0.002624 | 0.001334 | 0.003738 | 1.256e-08 | 1.411e-07 | 94.34 | 403.4 | 1032 | 1037 | 1.003 | 1.003 | 1.004 | 11.64 | 14.81 | 12.82 | 2895 | 1102 | 1 |
| 15 | 1.27e+08 | 0.6387 | 0.002709 | 0.00127 | 0.003875 | 1.276e-08 | 1.417e-07 | 100.6 | 390.3 | 1013 | 1018 | 1.003 | 1.003 | 1.003 | 11.4 | 14.42 | 12.51 | 2914 | 1124 | 1 |

Model figures, recorded in `model_ss_1v71_0.csv`: generated by scripts/model.tcl (make model CORNER=ss_1v71_0) from signoff sim signoff/metquad.toml model --corner ss_1v71_0 --out build/model/ss_1v71_0 on 2026-12-25: fitted parameters of the real-number model from block runs of the extracted core, not measured figures; the model's f0 was within 1.76341% of the transistors at codes 0, 8 and 15.

### model_ss_1v71_105.csv

| code | f0_hz | q | gain_lp_s | gain_bp_s | gain_hp_s | noise_v_rthz | wake_s | i02_ua | rx1_ohm | rx2_ohm | rx3_ohm | z1_c2 | z2_c3 | z3_x1 | lag1_deg | lag2_deg | lag3_deg | c2_ff | c3_ff | damped |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.47e+07 | 14.89 | 0.001896 | 0.01717 | 0.002121 | 1.165e-08 | 1.721e-07 | 6.597 | 2181 | 4792 | 4802 | 1.06 | 1.065 | 1.043 | 10.41 | 16.03 | 13.71 | 2664 | 860.6 | 1 |
| 1 | 4.03e+07 | 6.311 | 0.001918 | 0.007552 | 0.002224 | 1.157e-08 | 1.731e-07 | 13.19 | 1333 | 2947 | 2993 | 1.044 | 1.046 | 1.036 | 11.33 | 16.68 | 14.37 | 2684 | 880.8 | 1 |
| 2 | 5.358e+07 | 4.21 | 0.001962 | 0.005209 | 0.002314 | 1.209e-08 | 1.741e-07 | 19.78 | 1004 | 2234 | 2267 | 1.034 | 1.036 | 1.03 | 11.95 | 17.15 | 14.8 | 2702 | 898.7 | 1 |
| 3 | 6.537e+07 | 3.211 | 0.001995 | 0.00407 | 0.00238 | 1.27e-08 | 1.751e-07 | 26.36 | 825.1 | 1848 | 1871 | 1.027 | 1.029 | 1.025 | 12.42 | 17.51 | 15.13 | 2718 | 913.7 | 1 |
| 4 | 7.614e+07 | 2.602 | 0.002028 | 0.003371 | 0.002438 | 1.33e-08 | 1.762e-07 | 32.96 | 710.9 | 1604 | 1621 | 1.023 | 1.023 | 1.021 | 12.81 | 17.8 | 15.41 | 2732 | 928.8 | 1 |
| 5 | 8.591e+07 | 2.184 | 0.002057 | 0.002896 | 0.002503 | 1.386e-08 | 1.772e-07 | 39.54 | 631.6 | 1437 | 1450 | 1.018 | 1.019 | 1.017 | 13.13 | 18.04 | 15.63 | 2744 | 940.3 | 1 |
| 6 | 9.51e+07 | 1.879 | 0.002084 | 0.002547 | 0.002568 | 1.439e-08 | 1.782e-07 | 46.12 | 573.1 | 1317 | 1327 | 1.015 | 1.015 | 1.014 | 13.43 | 18.27 | 15.84 | 2756 | 952.5 | 1 |
| 7 | 1.03e+08 | 1.646 | 0.002107 | 0.002277 | 0.002625 | 1.488e-08 | 1.792e-07 | 52.7 | 528.3 | 1227 | 1235 | 1.012 | 1.012 | 1.01 | 13.63 | 18.35 | 15.93 | 2766 | 963.2 | 1 |
| 8 | 1.096e+08 | 1.443 | 0.002163 | 0.002061 | 0.002702 | 1.533e-08 | 1.802e-07 | 59.3 | 492.8 | 1158 | 1165 | 1.009 | 1.009 | 1.007 | 13.72 | 18.3 | 15.91 | 2777 | 973.4 | 1 |
| 9 | 1.15e+08 | 1.285 | 0.002211 | 0.001887 | 0.00277 | 1.575e-08 | 2.182e-07 | 65.86 | 464.2 | 1104 | 1111 | 1.006 | 1.006 | 1.004 | 13.74 | 18.16 | 15.82 | 2785 | 982.3 | 1 |
| 10 | 1.218e+08 | 1.172 | 0.002192 | 0.00174 | 0.002834 | 1.616e-08 | 2.561e-07 | 72.44 | 440.7 | 1062 | 1068 | 1.003 | 1.003 | 1.001 | 13.98 | 18.3 | 15.98 | 2795 | 992.2 | 1 |
| 11 | 1.261e+08 | 1.071 | 0.002208 | 0.00162 | 0.002891 | 1.652e-08 | 2.941e-07 | 79.01 | 421.2 | 1030 | 1035 | 1 | 1.001 | 0.9986 | 13.97 | 18.12 | 15.88 | 2804 | 1002 | 1 |
| 12 | 1.289e+08 | 0.9768 | 0.002248 | 0.001515 | 0.00296 | 1.685e-08 | 3.32e-07 | 85.59 | 404.7 | 1004 | 1009 | 0.9983 | 0.9984 | 0.9963 | 13.86 | 17.81 | 15.66 | 2813 | 1011 | 1 |
| 13 | 1.32e+08 | 0.9081 | 0.002246 | 0.001425 | 0.003007 | 1.717e-08 | 3.699e-07 | 92.16 | 390.7 | 984.7 | 989.4 | 0.9963 | 0.9965 | 0.9944 | 13.8 | 17.58 | 15.53 | 2821 | 1021 | 1 |
| 14 | 1.324e+08 | 0.8345 | 0.002304 | 0.001346 | 0.003071 | 1.743e-08 | 4.079e-07 | 98.73 | 378.9 | 970.1 | 974.2 | 0.9947 | 0.9949 | 0.9928 | 13.5 | 17.05 | 15.14 | 2830 | 1031 | 1 |
| 15 | 1.34e+08 | 0.781 | 0.002305 | 0.001277 | 0.003127 | 1.77e-08 | 4.458e-07 | 105.3 | 368.8 | 959.9 | 962.9 | 0.9935 | 0.9936 | 0.9915 | 13.36 | 16.72 | 14.94 | 2840 | 1042 | 1 |

Model figures, recorded in `model_ss_1v71_105.csv`: generated by scripts/model.tcl (make model CORNER=ss_1v71_105) from signoff sim signoff/metquad.toml model --corner ss_1v71_105 --out build/model/ss_1v71_105 on 2026-12-25: fitted parameters of the real-number model from block runs of the extracted core, not measured figures; the model's f0 was within 1.49597% of the transistors at codes 0, 8 and 15.

### model_tt_1v80_27.csv

| code | f0_hz | q | gain_lp_s | gain_bp_s | gain_hp_s | noise_v_rthz | wake_s | i02_ua | rx1_ohm | rx2_ohm | rx3_ohm | z1_c2 | z2_c3 | z3_x1 | lag1_deg | lag2_deg | lag3_deg | c2_ff | c3_ff | damped |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.166e+07 | 69.13 | 0.002122 | 0.09166 | 0.002427 | 8.899e-09 | 3.83e-07 | 6.555 | 1926 | 4251 | 4351 | 1.092 | 1.097 | 1.078 | 11.43 | 17.04 | 14.91 | 2392 | 790 | 1 |
| 1 | 5.089e+07 | 10.77 | 0.00218 | 0.01485 | 0.002558 | 9.06e-09 | 3.521e-07 | 13.1 | 1192 | 2641 | 2693 | 1.069 | 1.072 | 1.063 | 12.41 | 17.63 | 15.31 | 2413 | 811.2 | 1 |
| 2 | 6.73e+07 | 6.607 | 0.002162 | 0.009081 | 0.002565 | 9.594e-09 | 3.213e-07 | 19.65 | 901.9 | 2005 | 2033 | 1.056 | 1.057 | 1.053 | 13.12 | 18.13 | 15.69 | 2431 | 828.6 | 1 |
| 3 | 8.213e+07 | 4.785 | 0.002212 | 0.006747 | 0.00264 | 1.015e-08 | 2.905e-07 | 26.19 | 741.5 | 1653 | 1669 | 1.047 | 1.048 | 1.045 | 13.69 | 18.58 | 16.05 | 2446 | 843.5 | 1 |
| 4 | 9.568e+07 | 3.839 | 0.002237 | 0.005488 | 0.002675 | 1.069e-08 | 2.597e-07 | 32.73 | 638.1 | 1427 | 1436 | 1.04 | 1.041 | 1.039 | 14.14 | 18.94 | 16.35 | 2461 | 858.2 | 1 |
| 5 | 1.092e+08 | 3.245 | 0.002235 | 0.004668 | 0.002707 | 1.119e-08 | 2.288e-07 | 39.26 | 565.4 | 1268 | 1273 | 1.035 | 1.035 | 1.035 | 14.65 | 19.43 | 16.76 | 2473 | 869.9 | 1 |
| 6 | 1.211e+08 | 2.748 | 0.002309 | 0.004092 | 0.00279 | 1.166e-08 | 1.98e-07 | 45.79 | 511.1 | 1150 | 1152 | 1.031 | 1.031 | 1.031 | 14.97 | 19.7 | 16.98 | 2484 | 880.8 | 1 |
| 7 | 1.331e+08 | 2.417 | 0.002337 | 0.003665 | 0.002844 | 1.211e-08 | 1.672e-07 | 52.32 | 468.9 | 1058 | 1059 | 1.027 | 1.027 | 1.027 | 15.35 | 20.08 | 17.3 | 2496 | 893.1 | 1 |
| 8 | 1.448e+08 | 2.138 | 0.002388 | 0.003335 | 0.002928 | 1.254e-08 | 1.364e-07 | 58.85 | 435.1 | 985.6 | 985.4 | 1.024 | 1.024 | 1.024 | 15.72 | 20.44 | 17.6 | 2506 | 903.3 | 1 |
| 9 | 1.564e+08 | 1.932 | 0.002414 | 0.003074 | 0.002995 | 1.294e-08 | 1.36e-07 | 65.38 | 407.5 | 926.3 | 925.7 | 1.022 | 1.022 | 1.022 | 16.1 | 20.82 | 17.92 | 2516 | 912.3 | 1 |
| 10 | 1.666e+08 | 1.743 | 0.002477 | 0.002854 | 0.003074 | 1.331e-08 | 1.357e-07 | 71.9 | 384.3 | 877.3 | 876.5 | 1.019 | 1.019 | 1.02 | 16.35 | 21.04 | 18.11 | 2526 | 922.1 | 1 |
| 11 | 1.782e+08 | 1.611 | 0.002476 | 0.002673 | 0.003134 | 1.369e-08 | 1.354e-07 | 78.43 | 364.7 | 836.2 | 835.4 | 1.017 | 1.017 | 1.017 | 16.77 | 21.48 | 18.48 | 2534 | 930.1 | 1 |
| 12 | 1.89e+08 | 1.492 | 0.002494 | 0.00252 | 0.003199 | 1.404e-08 | 1.351e-07 | 84.95 | 347.9 | 801.3 | 800.6 | 1.015 | 1.015 | 1.015 | 17.11 | 21.82 | 18.77 | 2543 | 939.3 | 1 |
| 13 | 1.979e+08 | 1.375 | 0.002544 | 0.002384 | 0.003279 | 1.436e-08 | 1.347e-07 | 91.48 | 333.3 | 771.5 | 771.1 | 1.013 | 1.013 | 1.013 | 17.31 | 21.98 | 18.9 | 2552 | 947.7 | 1 |
| 14 | 2.08e+08 | 1.29 | 0.002546 | 0.002265 | 0.003335 | 1.468e-08 | 1.344e-07 | 98 | 320.5 | 746 | 745.7 | 1.011 | 1.011 | 1.011 | 17.64 | 22.29 | 19.17 | 2560 | 956.2 | 1 |
| 15 | 2.181e+08 | 1.215 | 0.002543 | 0.002158 | 0.003389 | 1.499e-08 | 1.341e-07 | 104.5 | 309.2 | 723.9 | 723.9 | 1.009 | 1.009 | 1.01 | 17.98 | 22.61 | 19.45 | 2568 | 964.2 | 1 |

Model figures, recorded in `model_tt_1v80_27.csv`: generated by scripts/model.tcl (make model CORNER=tt_1v80_27) from signoff sim signoff/metquad.toml model --corner tt_1v80_27 --out build/model/tt_1v80_27 on 2026-12-25: fitted parameters of the real-number model from block runs of the extracted core, not measured figures; the model's f0 was within 0.348499% of the transistors at codes 0, 8 and 15.

### sweep_model_ff_1v89_105.csv

| code | f0_mhz | q | gain_bp_ms | noise_nv_rthz | wake_ns | status |
|---|---|---|---|---|---|---|
| 0 | 63.84 | 3.16 | 3.362 | 11.58 | 452.3 | measured |
| 1 | 87.55 | 4.832 | 5.319 | 12.51 | 416.9 | measured |
| 2 | 106.2 | 7.914 | 8.626 | 13.77 | 397.9 | measured |
| 3 | 122 | 14.41 | 16.45 | 14.53 | 394.4 | measured |
| 4 | 136 | 60.14 | 70.2 | 15.45 | 590.1 | measured |
| 5 | 148.9 | 33.88 | 39.19 | 16.17 | 405.4 | measured |
| 6 | 160.9 | 14.05 | 16.43 | 16.91 | 272 | measured |
| 7 | 171.9 | 9.255 | 10.78 | 17.63 | 216 | measured |
| 8 | 182.5 | 6.822 | 8.191 | 18.06 | 170.5 | measured |
| 9 | 192.4 | 5.56 | 6.68 | 18.57 | 164.4 | measured |
| 10 | 201.9 | 4.763 | 5.706 | 19.09 | 159.1 | measured |
| 11 | 211 | 4.128 | 4.999 | 19.76 | 157.6 | measured |
| 12 | 219.8 | 3.672 | 4.485 | 20.24 | 154.1 | measured |
| 13 | 227.8 | 3.3 | 4.063 | 20.81 | 151.5 | measured |
| 14 | 235.8 | 2.982 | 3.722 | 21.34 | 151.6 | measured |
| 15 | 243.6 | 2.728 | 3.438 | 21.71 | 149.3 | measured |

Model figures, recorded in `sweep_model_ff_1v89_105.csv`: written by scripts/sweep.tcl (make sweep VIEW=model CORNER=ff_1v89_105) on 2026-12-25 from Verilator runs of the real-number model with the fitted table results/model_ff_1v89_105.csv; model figures, not transistor figures.

### sweep_model_fs_1v71_0.csv

| code | f0_mhz | q | gain_bp_ms | noise_nv_rthz | wake_ns | status |
|---|---|---|---|---|---|---|
| 0 | 28.74 | 11.85 | 15.47 | 9.052 | 556.6 | measured |
| 1 | 44.49 | 5.304 | 7.062 | 9.106 | 334.3 | measured |
| 2 | 57.59 | 3.636 | 4.88 | 9.241 | 295.2 | measured |
| 3 | 68.83 | 2.791 | 3.82 | 9.874 | 274.2 | measured |
| 4 | 78.53 | 2.26 | 3.166 | 10.31 | 265.8 | measured |
| 5 | 87.22 | 1.914 | 2.727 | 10.73 | 259.4 | measured |
| 6 | 94.58 | 1.649 | 2.401 | 11.13 | 257.7 | measured |
| 7 | 101 | 1.452 | 2.157 | 11.52 | 253.7 | measured |
| 8 | 106.1 | 1.289 | 1.965 | 11.87 | 250.9 | measured |
| 9 | 110 | 1.158 | 1.811 | 12.17 | 239.8 | measured |
| 10 | 114.3 | 1.061 | 1.683 | 12.48 | 230.8 | measured |
| 11 | 116.6 | 0.9736 | 1.58 | 12.78 | 224.1 | measured |
| 12 | 120.2 | 0.9174 | 1.494 | 12.97 | 214.2 | measured |
| 13 | 121 | 0.8553 | 1.422 | 13.19 | 207.6 | measured |
| 14 | 122.9 | 0.8126 | 1.36 | 13.42 | 199.3 | measured |
| 15 | 123.9 | 0.7733 | 1.307 | 13.64 | 189.7 | measured |

Model figures, recorded in `sweep_model_fs_1v71_0.csv`: written by scripts/sweep.tcl (make sweep VIEW=model CORNER=fs_1v71_0) on 2026-12-25 from Verilator runs of the real-number model with the fitted table results/model_fs_1v71_0.csv; model figures, not transistor figures.

### sweep_model_ss_1v71_0.csv

| code | f0_mhz | q | gain_bp_ms | noise_nv_rthz | wake_ns | status |
|---|---|---|---|---|---|---|
| 0 | 18.21 | 5.065 | 6.701 | 9.827 | 384.4 | measured |
| 1 | 30.51 | 3.417 | 4.687 | 8.973 | 254 | measured |
| 2 | 41.74 | 2.765 | 3.856 | 8.872 | 206.7 | measured |
| 3 | 52.44 | 2.351 | 3.309 | 9.148 | 190.7 | measured |
| 4 | 62.33 | 2.023 | 2.902 | 9.572 | 178.5 | measured |
| 5 | 71.34 | 1.765 | 2.585 | 9.896 | 170 | measured |
| 6 | 80 | 1.558 | 2.335 | 10.31 | 165.6 | measured |
| 7 | 88.03 | 1.382 | 2.126 | 10.57 | 159 | measured |
| 8 | 95.64 | 1.24 | 1.955 | 10.95 | 154.2 | measured |
| 9 | 102.6 | 1.113 | 1.809 | 11.27 | 151 | measured |
| 10 | 109.7 | 1.016 | 1.686 | 11.64 | 149.2 | measured |
| 11 | 114.2 | 0.9102 | 1.579 | 11.93 | 152.2 | measured |
| 12 | 119.8 | 0.8355 | 1.487 | 12.18 | 149.3 | measured |
| 13 | 123.4 | 0.7628 | 1.406 | 12.48 | 148.9 | measured |
| 14 | 126.1 | 0.6983 | 1.333 | 12.7 | 151.6 | measured |
| 15 | 127.1 | 0.638 | 1.269 | 12.97 | 149.5 | measured |

Model figures, recorded in `sweep_model_ss_1v71_0.csv`: written by scripts/sweep.tcl (make sweep VIEW=model CORNER=ss_1v71_0) on 2026-12-25 from Verilator runs of the real-number model with the fitted table results/model_ss_1v71_0.csv; model figures, not transistor figures.

### sweep_model_ss_1v71_105.csv

| code | f0_mhz | q | gain_bp_ms | noise_nv_rthz | wake_ns | status |
|---|---|---|---|---|---|---|
| 0 | 24.7 | 14.89 | 17.17 | 11.71 | 622.5 | measured |
| 1 | 40.3 | 6.311 | 7.552 | 11.68 | 291.6 | measured |
| 2 | 53.58 | 4.21 | 5.209 | 11.86 | 240.3 | measured |
| 3 | 65.37 | 3.211 | 4.07 | 12.55 | 218 | measured |
| 4 | 76.14 | 2.602 | 3.37 | 13.23 | 206.9 | measured |
| 5 | 85.91 | 2.184 | 2.896 | 13.73 | 200.8 | measured |
| 6 | 95.1 | 1.879 | 2.547 | 14.41 | 197.2 | measured |
| 7 | 103 | 1.645 | 2.277 | 14.78 | 194.2 | measured |
| 8 | 109.6 | 1.443 | 2.061 | 15.38 | 195.1 | measured |
| 9 | 115 | 1.285 | 1.887 | 15.86 | 229.4 | measured |
| 10 | 121.8 | 1.172 | 1.739 | 16.26 | 267.8 | measured |
| 11 | 126.1 | 1.071 | 1.619 | 16.75 | 303.3 | measured |
| 12 | 128.9 | 0.9764 | 1.515 | 17.01 | 340.2 | measured |
| 13 | 132.1 | 0.9076 | 1.425 | 17.37 | 378.6 | measured |
| 14 | 132.4 | 0.8339 | 1.346 | 17.69 | 416.3 | measured |
| 15 | 134.1 | 0.7804 | 1.276 | 17.93 | 454.1 | measured |

Model figures, recorded in `sweep_model_ss_1v71_105.csv`: written by scripts/sweep.tcl (make sweep VIEW=model CORNER=ss_1v71_105) on 2026-12-25 from Verilator runs of the real-number model with the fitted table results/model_ss_1v71_105.csv; model figures, not transistor figures.

### sweep_model_tt_1v80_27.csv

| code | f0_mhz | q | gain_bp_ms | noise_nv_rthz | wake_ns | status |
|---|---|---|---|---|---|---|
| 0 | 31.66 | 69.11 | 91.65 | 8.927 | 1946 | measured |
| 1 | 50.89 | 10.77 | 14.85 | 9.021 | 515.8 | measured |
| 2 | 67.3 | 6.607 | 9.081 | 9.478 | 403.1 | measured |
| 3 | 82.13 | 4.785 | 6.746 | 9.882 | 336.4 | measured |
| 4 | 95.68 | 3.839 | 5.487 | 10.56 | 295.3 | measured |
| 5 | 109.2 | 3.245 | 4.667 | 11.16 | 255.2 | measured |
| 6 | 121.1 | 2.747 | 4.091 | 11.68 | 216.8 | measured |
| 7 | 133.1 | 2.417 | 3.664 | 12.15 | 184 | measured |
| 8 | 144.8 | 2.138 | 3.333 | 12.65 | 150.2 | measured |
| 9 | 156.4 | 1.932 | 3.073 | 13.23 | 147.9 | measured |
| 10 | 166.6 | 1.743 | 2.853 | 13.62 | 147.8 | measured |
| 11 | 178.3 | 1.611 | 2.672 | 14.01 | 145.9 | measured |
| 12 | 189 | 1.492 | 2.518 | 14.3 | 144.9 | measured |
| 13 | 197.9 | 1.374 | 2.383 | 14.63 | 144 | measured |
| 14 | 208.1 | 1.289 | 2.263 | 15 | 141.8 | measured |
| 15 | 218.2 | 1.214 | 2.157 | 15.26 | 139.8 | measured |

Model figures, recorded in `sweep_model_tt_1v80_27.csv`: written by scripts/sweep.tcl (make sweep VIEW=model CORNER=tt_1v80_27) on 2026-12-25 from Verilator runs of the real-number model with the fitted table results/model_tt_1v80_27.csv; model figures, not transistor figures.

### spectrum_model_ff_1v89_105.csv

| figure | value | unit | where |
|---|---|---|---|
| tone | 182.5 | MHz | bin 11961 folded to 4423 |
| codes_used | 54 |  | of 64 |
| sndr | 34.86 | dB |  |
| sfdr | 53.92 | dB |  |
| enob | 5.5 | bits |  |
| spur_1 | -53.92 | dBc | 115.8295 MHz bin 7591 |
| spur_2 | -54.95 | dBc | 19.1498 MHz bin 1255 |
| spur_3 | -55.54 | dBc | 59.0668 MHz bin 3871 |
| spur_4 | -55.58 | dBc | 0.8087 MHz bin 53 |
| spur_5 | -57.06 | dBc | 95.8710 MHz bin 6283 |

Model figures, recorded in `spectrum_model_ff_1v89_105.csv`: generated by scripts/spectrum.tcl (make spectrum CORNER=ff_1v89_105) on 2026-12-25 from a Verilator run of the real-number model with the fitted table results/model_ff_1v89_105.csv: model figures, not transistor figures.

### spectrum_model_fs_1v71_0.csv

| figure | value | unit | where |
|---|---|---|---|
| tone | 106.1 | MHz | bin 6953 |
| codes_used | 14 |  | of 64 |
| sndr | 23.6 | dB |  |
| sfdr | 33.84 | dB |  |
| enob | 3.63 | bits |  |
| spur_1 | -33.84 | dBc | 36.6974 MHz bin 2405 harmonic 35 |
| spur_2 | -35 | dBc | 38.9252 MHz bin 2551 harmonic 31 |
| spur_3 | -35.53 | dBc | 53.6041 MHz bin 3513 harmonic 17 |
| spur_4 | -35.66 | dBc | 112.3199 MHz bin 7361 harmonic 39 |
| spur_5 | -36.72 | dBc | 59.8297 MHz bin 3921 harmonic 23 |

Model figures, recorded in `spectrum_model_fs_1v71_0.csv`: generated by scripts/spectrum.tcl (make spectrum CORNER=fs_1v71_0) on 2026-12-25 from a Verilator run of the real-number model with the fitted table results/model_fs_1v71_0.csv: model figures, not transistor figures.

### spectrum_model_ss_1v71_0.csv

| figure | value | unit | where |
|---|---|---|---|
| tone | 95.63 | MHz | bin 6267 |
| codes_used | 14 |  | of 64 |
| sndr | 23.49 | dB |  |
| sfdr | 33.94 | dB |  |
| enob | 3.61 | bits |  |
| spur_1 | -33.94 | dBc | 96.9391 MHz bin 6353 harmonic 35 |
| spur_2 | -34.03 | dBc | 35.5682 MHz bin 2331 harmonic 31 |
| spur_3 | -34.78 | dBc | 20.5536 MHz bin 1347 harmonic 39 |
| spur_4 | -35.2 | dBc | 124.3439 MHz bin 8149 harmonic 17 |
| spur_5 | -37.3 | dBc | 66.9098 MHz bin 4385 harmonic 19 |

Model figures, recorded in `spectrum_model_ss_1v71_0.csv`: generated by scripts/spectrum.tcl (make spectrum CORNER=ss_1v71_0) on 2026-12-25 from a Verilator run of the real-number model with the fitted table results/model_ss_1v71_0.csv: model figures, not transistor figures.

### spectrum_model_ss_1v71_105.csv

| figure | value | unit | where |
|---|---|---|---|
| tone | 109.6 | MHz | bin 7181 |
| codes_used | 14 |  | of 64 |
| sndr | 24.63 | dB |  |
| sfdr | 34.02 | dB |  |
| enob | 3.8 | bits |  |
| spur_1 | -34.02 | dBc | 23.3612 MHz bin 1531 harmonic 39 |
| spur_2 | -36.07 | dBc | 54.2145 MHz bin 3553 harmonic 37 |
| spur_3 | -36.79 | dBc | 10.6659 MHz bin 699 harmonic 25 |
| spur_4 | -38.58 | dBc | 81.8939 MHz bin 5367 harmonic 19 |
| spur_5 | -39.43 | dBc | 115.9210 MHz bin 7597 harmonic 33 |

Model figures, recorded in `spectrum_model_ss_1v71_105.csv`: generated by scripts/spectrum.tcl (make spectrum CORNER=ss_1v71_105) on 2026-12-25 from a Verilator run of the real-number model with the fitted table results/model_ss_1v71_105.csv: model figures, not transistor figures.

### spectrum_model_tt_1v80_27.csv

| figure | value | unit | where |
|---|---|---|---|
| tone | 144.8 | MHz | bin 9491 folded to 6893 |
| codes_used | 22 |  | of 64 |
| sndr | 28.6 | dB |  |
| sfdr | 40.06 | dB |  |
| enob | 4.46 | bits |  |
| spur_1 | -40.06 | dBc | 123.7335 MHz bin 8109 harmonic 63 |
| spur_2 | -42.45 | dBc | 114.1205 MHz bin 7479 harmonic 51 |
| spur_3 | -43.1 | dBc | 46.9818 MHz bin 3079 harmonic 67 |
| spur_4 | -43.46 | dBc | 86.6241 MHz bin 5677 harmonic 65 |
| spur_5 | -43.8 | dBc | 10.5438 MHz bin 691 harmonic 31 |

Model figures, recorded in `spectrum_model_tt_1v80_27.csv`: generated by scripts/spectrum.tcl (make spectrum CORNER=tt_1v80_27) on 2026-12-25 from a Verilator run of the real-number model with the fitted table results/model_tt_1v80_27.csv: model figures, not transistor figures.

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
