| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| band-pass Q at code 8, untrimmed, with mismatch; extracted core | at least 1.6, at most 2.4 | 2.62 |  | tt_1v80_27, 3sigma of 16 samples | 1.66 | 2.62 | missed on the schematic |
| input-referred noise at f0, code 8, from .noise | at most 20 | 12.5 | nV/rtHz | tt_1v80_27 | 12.5 | 12.5 | met on the schematic |
| whole macro and flash ADC on transistors: a supply tone at f0 of code 8 against an equal tone two octaves below, seen in the ADC codes | at least 10 | 15.9 | dB | tt_1v80_27 | 15.9 | 15.9 | met on the schematic |
| whole macro and flash ADC on transistors: a supply tone at f0 of code 8 against an equal tone two octaves below, seen in the ADC codes | at least 10 | 9.5 | dB | ss_1v71_0 | 9.5 | 15.9 | missed on the schematic |
| band-pass centre frequency at code 0 | at most 20 | 31.7 | MHz | tt_1v80_27 | 31.7 | 31.7 | missed on the schematic (stretch) |
