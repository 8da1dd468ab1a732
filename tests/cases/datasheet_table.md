| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ten DC inputs within 90% of full scale, error after best-fit gain and offset | at most 1.5 | 0.41 | LSB | ss_1v62_m20 | 0.38 | 0.41 | met |
| model SNDR, coherent 9.351 kHz sine at -0.5 dBFS, 4096 samples | at least 49 | 49.3 | dB | ss_1v62_m20 | 49.3 | 49.5 | met (stretch) |
