| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest count error from the endpoint line, 128-clock frame, 1, 4, 8, 16 and 31 nA, typical | at most 1 | 0.5 | counts | tt | 0.5 | 0.5 | met on the schematic |
| Largest count error from the endpoint line, 128-clock frame, 1, 4, 8, 16 and 31 nA, extracted core, every corner | at most 2 | 0.8 | counts | ff_hot | 0 | 0.8 | met on the schematic |
| Share of clocks that fire at 31 nA, 128-clock frame, typical | at least 78, at most 92 | 80.31 | % | tt | 80.31 | 80.31 | met on the schematic |
| Share of clocks that fire at 31 nA, 128-clock frame, every corner | at least 70, at most 97 | 73.23 | % | ss_cold | 73.23 | 85.83 | met on the schematic |
| Count with no photocurrent, 128-clock frame, every corner | at most 1 | 0 | counts | tt | 0 | 0 | met on the schematic |
| Count with no photocurrent, 128-clock frame, mismatch run at typical | at most 1 | 0 | counts | tt sample 1 | 0 | 0 | met on the schematic |
| Total supply power, whole circuit on transistors, typical | at most 0.12 | 0.061367 | mW | tt | 0.061367 | 0.061367 | met on the schematic |
| Integrator loop phase margin with its feedback capacitor, the photodiode and the comparator load, extracted, every corner | at least 55 | 101.23 | deg | ss_cold | 101.23 | 112.65 | met on the schematic |
| Bias current error 20 us after the end of a 10 us supply ramp, every corner | at most 5 | 0 | % | tt | 0 | 0 | met on the schematic |
| Model, largest count error from the endpoint line, 1024-clock frame, 16 log-spaced inputs from 1 to 31 nA, every corner | at most 2 | 0.8545 | counts | tt | 0.7514 | 0.8545 | met on the schematic |
| Model against transistors, largest count difference at 1, 4, 8, 16 and 31 nA, 128-clock frame, typical | at most 1 | 0 | counts | tt | 0 | 0 | met on the schematic |
| Self-checking frame counter testbench, failed checks | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Frame counter outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Frame counter through the stock OpenROAD flow, routing and DRC violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Frame counter, worst setup and hold slack at the slow corner with a 5% derate | at least 0 | 0.9631 | ns | tt | 0.9631 | 0.9631 | met |
| Frame counter, worst setup and hold slack at the fast corner with a 5% derate | at least 0 | 0.1185 | ns | tt | 0.1185 | 0.1185 | met |
| Transistors, largest count error from the endpoint line, 1024-clock frame, typical (make target) | at most 2 |  | counts |  |  |  | not measured (stretch) |
| Model, count noise at 16 nA, 1024-clock frame (estimate from .noise) | at most 0.5 | 0.1717 | counts rms | ff_hot | 0.1393 | 0.1717 | met on the schematic (stretch) |
| Area of the drawn core | no limit | 9508.3 | um2 | the bounding box of pc_core | 9508.3 | 9508.3 | measured (stretch) |
| Packets delivered less counts, largest over the five frames; a packet is a DMP pulse that moves more than half a packet of charge off plate B of the cup | at most 0 | 0 | counts | tt | 0 | 0 | met on the schematic |
| Packets delivered less count in the dark frame; a packet is a DMP pulse that moves more than half a packet of charge off plate B of the cup | at most 0 | 0 | counts | tt | 0 | 0 | met on the schematic |
| 10 nA frame after two 100 nA frames, difference from the steady 10 nA count | at most 1 | 2 | counts | ss_cold | 1 | 2 | missed on the schematic |
| Reference current of the ramped bias 20 us after the ramp; a bias stuck off reads far below 2 uA | at least 2, at most 5 | 4.843 | uA | ff_hot | 2.6898 | 4.843 | met on the schematic |
| Summing node less the cup's common-mode line, averaged over the packet run | at least -2, at most 2 | 0.26708 | mV | ss_cold | 0.020048 | 0.26708 | met on the schematic |
| Comparator decision time at 10 uV overdrive, from the clock edge to FIRE | at most 4 | 2.9812 | ns | ss_cold | 1.1635 | 2.9812 | met on the schematic |
| Smallest gap between P1 and P2 | at least 0.5 | 1.4175 | ns | ff_hot | 1.4175 | 3.0859 | met on the schematic |
| Smallest gap between DMP and CMB | at least 0.5 | 1.1349 | ns | ff_hot | 1.1349 | 2.6182 | met on the schematic |
| DMP low before P1 rises | at least 0.5 | 1.3534 | ns | ff_hot | 1.3534 | 2.9369 | met on the schematic |
| OVER is set after a frame at 100 nA | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| OVER is clear after the first 10 nA frame that follows an overload | at most 0 | 0 | flag | tt | 0 | 0 | met on the schematic |
