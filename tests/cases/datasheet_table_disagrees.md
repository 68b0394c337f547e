| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range bandwidth | at least 40 | 54.545 | MHz | ss_hot | 54.545 | 108.59 | met |
| High-range noise at 10 MHz | at most 10 | 8.6639 | pA/rtHz | ss_cold | 6.4443 | 8.6639 | met |
| Pulse charge over nominal transimpedance | at least 0.75, at most 1.25 | 0.80154 |  | ff_cold | 0.80154 | 1.1567 | met |
| Model against transistors | at most 15 |  | % |  |  |  | not measured |
