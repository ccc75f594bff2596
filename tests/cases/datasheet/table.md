| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delay, worst in the middle of the file | at most 10 | 8.25 | ns | ss_3v0_125 | 3.75 | 8.25 | met on the schematic |
| delay, the same figures in the other order | at most 10 | 8.25 | ns | ss_3v0_125 | 3.75 | 8.25 | met on the schematic |
| gain, worst first | at least 80 | 91.5 | dB | ss_3v0_125 | 91.5 | 96.25 | met on the schematic |
| gain, worst last | at least 80 | 91.5 | dB | ss_3v0_125 | 91.5 | 96.25 | met on the schematic |
| window | at least 1, at most 2 | 1.125 |  | ss_3v0_125 | 1.125 | 1.8 | met on the schematic |
| spread | at least -0.1, at most 0.1 | -0.0625 | % | tt_3v3_27, 3sigma of 4 samples | -0.0625 | 0.0375 | met on the schematic |
| noise | at most 0.35 |  | mV rms |  |  |  | not measured |
| violations | at most 0 | 0 |  | tt_3v3_27 | 0 | 0 | met |
| flow_slack | at least 0 |  | ns |  |  |  | not measured |
| settling at gain 4 | at most 250 | 110.25 | ns | ss_3v0_125 | 54 | 110.25 | met on the schematic |
| change of the held sample after a supply step, a project row of the first release | at most 0.05 | 0.004 | LSB | ss_3v0_125 | 0.002 | 0.004 | met on the schematic |
| settling at gain 16, project row | at most 480 | 402.25 | ns | ss_3v0_125 | 250.75 | 402.25 | met on the schematic |
| output excursion before the amplify phase at gain 16, project row | at most 0.1 | 0.03 | V | ss_3v0_125 | 0.0125 | 0.03 | met on the schematic |
| gain-16 output offset, mean plus and minus 3 sigma, project row | at least -3, at most 3 | 2.5 | mV | tt_3v3_27, 3sigma of 4 samples | -1.25 | 2.5 | met on the schematic |
| offset that the gain-16 offset sample takes away, binding nothing | none | 20 | mV | tt_3v3_27, sample 2 | -8.75 | 20 | measured (stretch) on the schematic |
| output-referred noise at gain 16, project row | at most 1.5 | 1.25 | mV rms | ss_3v0_125 temp=125 | 1 | 1.25 | met |
| pulses on any switch line through a gain 4, 16, 1, 16, 4 sequence, project row | at most 0 | 0 |  | tt_3v3_27 | 0 | 0 | met on the schematic |
| phase margin of the autozero loop in the gain-16 PHI1, project row, with no figure in the case | at least 60 |  | deg |  |  |  | not measured |
