| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator loop phase margin of the extracted pc_core with the photodiode on PDB, worse end of the VINT window | at least 55 | 100.04 | deg | ss_cold | 100.04 | 112.24 | met |
| Charge per dump of the extracted cup, from the integration slopes with and without dumps; 3.18 fC to 4.41 fC keeps the fill at 31 nA inside 70% to 97% | at least 3.2, at most 4.4 | 3.3887 | fC | ff_hot | 3.3887 | 4.0938 | met |
