| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain of the drawn core alone | at least 80 | 88.5 | dB | ss_3v0_125 | 88.5 | 92.25 | met on the extracted layout |
| coupling_mismatch | at most 0.02 | 0 | fF | tt_3v3_27 | 0 | 0 | met on the extracted layout |
