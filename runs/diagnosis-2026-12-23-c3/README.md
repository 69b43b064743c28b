# Diagnosis of the mismatch dark count (first-cut review C3), 2026-12-23

Runs outside CI on a copy of the deck that `signoff run` wrote for dark128, mismatch sample 1 at tt
(schematic netlists, commit 7edf992, one thread per ngspice run), with extra measurements added to the
copy. No waveform is kept. In sign-off runs sample 1 counts 2 in its dark frame against at most 1.

## The frame as the deck starts it (RST_N low for the first 120 ns, from the operating point)

| Time | PDB - IN (mV) | IN (V) | VINT (V) |
|---|---|---|---|
| 0 (operating point) | +2.54 | 0.26936 | 1.0392 |
| 20 ns | +1.94 | 0.27091 | 1.0283 |
| 100 ns | +1.90 | 0.27016 | 1.0293 |
| 120 ns (period 0, integrator reset) | -0.88 | 0.27534 | 0.2745 |
| 170 ns | -0.58 | 0.27318 | 0.4676 |
| 300 ns | -1.57 | 0.27384 | 0.5843 |
| 1 us | -2.01 | 0.27390 | 0.4845 |
| 12 us | -2.01 | 0.27390 | 0.4863 |

The first three dumps come at 10.9 ns (period 0, not counted), 311 ns and 611 ns, and the count is 2.

## What this shows

- Before the first frame the integrator is open: VINT sits near the supply, and IN is about 4 mV away
  from the value that the loop holds it at during a frame. The counter's FRST output only goes high at
  the first falling clock edge inside the reset, so RUG (FRST and CLK) first closes the OTA in unity gain
  at 100 ns, when the clock rises again.
- In period 0 IN steps by about +5 mV to its servo value. The photodiode's 5 pF couples the step to
  PDB, whose replica driver pulls PDB back over several hundred nanoseconds (PDB is 0.27446 V at 120 ns
  and 0.27189 V at 1 us). The photodiode's voltage thus keeps changing after period 0 has ended, by
  about 1.1 mV, and 5.1 pF times that change (about 5.7 fC, 1.5 packets) flows through the integrator
  and is counted: the two dumps of the frame both fall within its first 0.6 us.
- The count therefore follows the replica offset (PDB - IN at the end) through the size of the step
  and of PDB's return, not through the shunt current (2 pA per mV, 0.007 count per mV).

## Check: the same copy with RST_N held low for 5.02 us (49 more periods), frame from 5.0 us

The copy's vreset line releases RST_N at 5.02 us instead of 120 ns, its transient runs to 17.8 us, and
its frame and PDB - IN windows move by 4.9 us with it; nothing else changed. During the longer reset the
integrator closes in unity gain in the high half of every clock period (RUG = FRST and CLK), so IN sits at
its servo value and PDB has settled against it before the frame starts.

| Figure | RST_N low 120 ns (sign-off deck) | RST_N low 5.02 us (copy) |
|---|---|---|
| dark count | 2 | 0 |
| PDB - IN early in the frame (mV) | -1.88 | -1.96 |
| PDB - IN late in the frame (mV) | -2.01 | -2.00 |
| ngspice analysis time (s, cores shared by about 14 runs) | | 1505 |

So the second count of sample 1 comes from the start of the first frame after a short reset, not from
the offset current during the frame: with the offset unchanged (-2 mV) the count is 0 once the reset
lasts long enough. The repair that follows (not made yet): hold the integrator in reset, and PDB
settled, for several microseconds before the first frame (the README's start-up instruction and every
whole-circuit deck's reset, which starts every bench from the same state), and show at the crossings
that the start holds. The same return of PDB after the IN-to-PDB short that starts a frame after an
overload is a candidate for the 2 counts of C4 at ss_cold; that has not been simulated yet.
