| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest count error from the endpoint line, 128-clock frame, 1, 4, 8, 16 and 31 nA, typical | at most 1 | 0.5 | counts | tt | 0.5 | 0.5 | met on the schematic |
| Largest count error from the endpoint line, 128-clock frame, 1, 4, 8, 16 and 31 nA, extracted core, every corner | at most 2 | 0.6 | counts | ff_hot | 0.5 | 0.6 | met on the schematic |
| Share of clocks that fire at 31 nA, 128-clock frame, typical | at least 78, at most 92 | 84.25 | % | tt | 84.25 | 84.25 | met on the schematic |
| Share of clocks that fire at 31 nA, 128-clock frame, every corner | at least 70, at most 97 | 92.91 | % | ff_hot | 77.17 | 92.91 | met on the schematic |
| Count with no photocurrent, 128-clock frame, every corner | at most 1 | 0 | counts | tt | 0 | 0 | met on the schematic |
| Count with no photocurrent, 128-clock frame, mismatch run at typical | at most 1 | 0 | counts | tt sample 1 | 0 | 0 | met on the schematic |
| Total supply power, whole circuit on transistors, typical | at most 0.12 | 0.061313 | mW | tt | 0.061313 | 0.061313 | met on the schematic |
| Integrator loop phase margin with its feedback capacitor, the photodiode and the comparator load, extracted, every corner | at least 55 | 100.08 | deg | ss_cold | 100.08 | 112.45 | met on the schematic |
| Bias current error 20 us after the end of a 10 us supply ramp, every corner | at most 5 | 0 | % | tt | 0 | 0 | met on the schematic |
| Model, largest count error from the endpoint line, 1024-clock frame, 16 log-spaced inputs from 1 to 31 nA, every corner | at most 2 | 0.8196 | counts | ss_cold | 0.61 | 0.8196 | met on the schematic |
| Model against transistors, largest count difference at 1, 4, 8, 16 and 31 nA, 128-clock frame, typical | at most 1 | 1 | counts | tt | 1 | 1 | met on the schematic |
| Self-checking frame counter testbench, failed checks | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Frame counter outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Frame counter through the stock OpenROAD flow, routing and DRC violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Frame counter, worst setup and hold slack at the slow corner with a 5% derate | at least 0 | 0.8021 | ns | tt | 0.8021 | 0.8021 | met |
| Frame counter, worst setup and hold slack at the fast corner with a 5% derate | at least 0 | 0.0508 | ns | tt | 0.0508 | 0.0508 | met |
| Transistors, largest count error from the endpoint line, 1024-clock frame, typical (make target) | at most 2 |  | counts |  |  |  | not measured (stretch) |
| Model, count noise at 16 nA, 1024-clock frame (estimate from .noise) | at most 0.5 | 0.1797 | counts rms | ff_hot | 0.1458 | 0.1797 | met on the schematic (stretch) |
| Area of the drawn core | no limit | 9603.3 | um2 | the bounding box of pc_core | 9603.3 | 9603.3 | measured (stretch) |
| Packets delivered less counts, largest over the five frames; a packet is a DMP pulse that moves more than half a packet of charge off plate B of the cup | at most 0 | 0 | counts | tt | 0 | 0 | met on the schematic |
| Packets delivered less count in the dark frame; a packet is a DMP pulse that moves more than half a packet of charge off plate B of the cup | at most 0 | 0 | counts | tt | 0 | 0 | met on the schematic |
| VINT under VTH six periods into a dark frame, after C_f has been cleared, in packets of the same run | at least 0.25, at most 0.75 | 0.37205 | packets | ss_cold | 0.37205 | 0.53566 | met on the schematic |
| VINT under VTH six periods into a dark frame, mismatch run at typical, in packets | at least 0.25, at most 0.75 | 0.36956 | packets | tt sample 10 | 0.36956 | 0.51056 | met on the schematic |
| Count at zero input on the endpoint line of the five 128-clock frames | at least -1, at most 1 | 0.5667 | counts | tt | -0.1667 | 0.5667 | met on the schematic |
| 10 nA frame after two 100 nA frames, difference from the steady 10 nA count | at most 1 | 0 | counts | tt | 0 | 0 | met on the schematic |
| Reference current of the ramped bias 20 us after the ramp; a bias stuck off reads far below 2 uA | at least 2, at most 5 | 4.843 | uA | ff_hot | 2.6898 | 4.843 | met on the schematic |
| Summing node less the cup's common-mode line, averaged over the packet run | at least -2, at most 2 | 0.25473 | mV | ss_cold | 0.013782 | 0.25473 | met on the schematic |
| Comparator decision time at 10 uV overdrive, from the clock edge to FIRE | at most 4 | 2.9812 | ns | ss_cold | 1.1635 | 2.9812 | met on the schematic |
| Smallest gap between P1 and P2 | at least 0.5 | 1.417 | ns | ff_hot | 1.417 | 3.086 | met on the schematic |
| Smallest gap between DMP and CMB | at least 0.5 | 1.1349 | ns | ff_hot | 1.1349 | 2.6182 | met on the schematic |
| DMP low before P1 rises | at least 0.5 | 1.3537 | ns | ff_hot | 1.3537 | 2.9375 | met on the schematic |
| Smallest gap between YIN and YCM, the two switches of C_f's input plate | at least 0.5 | 0.8584 | ns | ff_hot | 0.8584 | 2.0115 | met on the schematic |
| C_f's input plate leaves IN before RTH holds VINT on VTHR | at least 0.5 | 0.8518 | ns | ff_hot | 0.8518 | 1.988 | met on the schematic |
| OVER is set after a frame at 100 nA | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| OVER is clear after the first 10 nA frame that follows an overload | at most 0 | 0 | flag | tt | 0 | 0 | met on the schematic |
