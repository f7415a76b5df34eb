| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| threshold error, slice -24 mV | at least -4, at most 4 | 3 | mV | | -2.5 | 3 | met on the schematic |
| threshold error, slice -16 mV | at least -4, at most 4 | -2 | mV | | -2 | 1.25 | met on the schematic |
| threshold error, slice -8 mV | at least -4, at most 4 | -1.75 | mV | | -1.75 | 1.25 | met on the schematic |
| threshold error, slice +0 mV | at least -4, at most 4 | -1.5 | mV | | -1.5 | 1.5 | met on the schematic |
| threshold error, slice +8 mV | at least -4, at most 4 | 1.75 | mV | | -1.25 | 1.75 | met on the schematic |
| threshold error, slice +16 mV | at least -4, at most 4 | 2 | mV | | -1.25 | 2 | met on the schematic |
| threshold error, slice +24 mV | at least -4, at most 4 | 2.25 | mV | | -1.5 | 2.25 | met on the schematic |
| supply power | at most 1.1 | 1 | mW | | | | met |
| gain to the latch input | at least 5 | 5.2 |  | | | | met on the schematic |
| codes never produced | at most 0 | 0 | codes | | | | met on the schematic |
| noise, stretch | at most 250 | 300 | uV | | | | missed (stretch) |
| model against transistors | at most 1 |  | mV |  |  |  | not measured |
