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
