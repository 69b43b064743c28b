| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator loop phase margin with the extracted pc_core, its feedback capacitor, the photodiode and the comparator load, every corner | at least 55 | 105.85 | deg | ss_cold | 105.85 | 116.22 | met on the schematic |
