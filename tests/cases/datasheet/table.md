| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at 1 MHz, reference code (transistors) | at most -42 | -49.12 | dBc | ss_cold | -52.19 | -49.12 | met on the schematic |
| Output amplitude at 1 MHz \| peak differential | at least 80, at most 130 | 79.5 | mV | ff_hot | 79.5 | 114.13 | missed on the schematic |
| Model amplitude against the transistors at 1 MHz, typical (model against transistors) | at most 1 |  | dB |  |  |  | not measured |
