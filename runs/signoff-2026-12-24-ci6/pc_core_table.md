| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator loop phase margin of the extracted pc_core with the photodiode on PDB, worse end of the VINT window | at least 55 | 101.19 | deg | ss_cold | 101.19 | 112.43 | met |
| Charge per dump of the extracted cup, from the integration slopes with and without dumps; 3.18 fC to 4.41 fC keeps the fill at 31 nA inside 70% to 97% | at least 3.2, at most 4.4 | 4.2534 | fC | ss_cold | 3.4985 | 4.2534 | met |
