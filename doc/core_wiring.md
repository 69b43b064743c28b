# Wiring of the drawn core

The cup's plates (pa, the plate that goes from VSS to VREF, and pb, the plate that goes from V_CM to
IN) are wired locally in layout/pc_core.tcl. The four cup switches (MA1, MA2, MB1, MB2) sit in a row
of their own straight above the cup unit. Each plate's two switch drains are joined by a short Metal3
strap just under that row, and one Metal4 lead runs from each strap down across the capacitor channel
to its plate: pb's from a Metal5 island north of the unit, pa's from a Via4 on the bottom plate's right
margin. The two leads are 2.06 um apart, with a VSS Metal4 line between them that is tied to both VSS
tracks of the channel. Neither plate has a track or a column. Every other net of the core runs on
Metal3 tracks in the channels, and a net with tracks in several channels is joined by a Metal4 column.

The capacitor row is D CF CF D CUP D CF CF D: the cup has a dummy on each side, so IN's top plates are
not next to pb and x's bottom plates are not next to pa, and C_f and C_cup keep their common centroid.

The OTA's output (VINT) and C_f's output plate (x) are wired as short as the floor plan allows,
because every femtofarad on them loads the OTA (x is joined to VINT by the FB switch whenever the loop
integrates). The FB and RTH switches, PMOS and NMOS halves, sit in the switch row beside the reset
T-switch (MT1, MT2, MT3), just above the cup switches and C_f. x therefore has one short track under
that row and one in the capacitor channel, and VINT has a track under each of the two output rows and
one under the switch row. Their Metal4 columns stand among their own leads, at the median of their
tracks' ends, and every other net keeps its column on the right. VINT's and x's tracks are the ones
nearest their devices, with a free track beside them, and in the capacitor channel x has a free track
on each side.

In every channel the tracks are ordered so that IN, PDB, x and VINT are not next to a V_CM line (vcm,
vcm_top), and x and VINT not next to IN or PDB. Where the channel has no other net to put between
them, a VSS track is added as a shield. The columns on the right are ordered by the same rule. IN and
PDB may be neighbours, because their coupling is in parallel with the photodiode's 5 pF.

## Extracted wiring of pa and pb

Capacitance from pa and pb to every other net in the extracted core, summed over Magic's wiring
capacitors. The cap_cmim devices themselves are not in the tables. The tables are printed by
scripts/cup_wiring.py from build/extracted/pc_core.spice.

Before, the layout of commit dc84658, from a checkout of that commit:

```
mkdir -p ~/.xschem && make netlist layout
signoff extract signoff/pc_core.toml pc_core
python3 PATH/scripts/cup_wiring.py build/extracted/pc_core.spice
```

| Net | pa (fF) | pb (fF) |
|---|---|---|
| pa to pb | 11.548 | |
| x | 0.491 | 8.738 |
| vcm | 5.445 | 0.694 |
| vcm_top | 5.121 | 0.112 |
| VSS | 4.314 | 3.079 |
| PDB | | 3.184 |
| low | 2.069 | 0.130 |
| IN | 0.198 | 1.213 |
| VREF | 0.821 | |
| pdb_low | 0.013 | 0.321 |
| CMB | | 0.073 |
| DMP | | 0.073 |
| P1 | 0.073 | |
| P2 | 0.072 | |
| vcm_low | 0.017 | 0.034 |
| VDD | | 0.026 |
| VINT | 0.020 | 0.025 |
| VTH | 0.019 | 0.024 |
| PDS | | 0.002 |

After, the layout drawn by this tree (the integrator's rewiring left pa and pb as they were):

```
mkdir -p ~/.xschem && make netlist layout
signoff extract signoff/pc_core.toml pc_core
python3 scripts/cup_wiring.py
```

| Net | pa (fF) | pb (fF) |
|---|---|---|
| pa to pb | 0.328 | |
| VSS | 2.676 | 2.292 |
| IN | 0.073 | 0.445 |
| vcm | 0.263 | 0.371 |
| VREF | 0.317 |  |
| P1 | 0.086 |  |
| DMP |  | 0.085 |
| CMB |  | 0.081 |
| P2 | 0.072 |  |
| x | 0.028 | 0.030 |
| low | 0.014 | 0.011 |

pb no longer couples to PDB or VINT, and to x by 0.030 fF. Of the 0.328 fF that is left between pa and
pb, about 0.17 fF belongs to the unit itself (TopMetal1 over the bottom plate's margin, which every C_f
unit has as well) and about 0.16 fF to the TopMetal1 strap that leaves the top plate across that
margin and to pb's island. About 0.3 fF of pb's 0.445 fF to IN lies between the drain and source
leads of the dump switch MB2, which are 0.51 um apart. That charge returns within each period, because
pb goes back to V_CM before the next decision.

Before the redraw the pa and pb tracks ran side by side with VSS, IN and x across the whole capacitor
channel, and the pa and pb Metal4 columns were neighbours. Most of the coupling to pa and pb came from
those runs. Taking x's track away from IN's in the capacitor channel also took IN to x from 11.25 fF to
2.27 fF.

## Extracted wiring of x, VINT, IN and vcm

Total wiring capacitance of each net (the sum over every capacitor that Magic extracts on it), its
five largest couplings, and the couplings that load the output or move V_CM. Before is the layout of
commit 86b5708, with the cup's corner already redrawn and every column on the right. After is the
layout drawn by this tree. To print the table, extract both layouts and give the earlier netlist with
--before:

```
python3 scripts/cup_wiring.py --before OLD/build/extracted/pc_core.spice
```

| Net | Total, before (fF) | Total, after (fF) |
|---|---|---|
| x | 67.1 | 15.4 |
| VINT | 83.1 | 29.1 |
| IN | 122.2 | 113.9 |
| vcm | 71.1 | 57.6 |

| Net | Largest couplings, before (fF) | Largest couplings, after (fF) |
|---|---|---|
| x | VSS 28.04, vcm_top 9.54, VINT 8.73, pdb_low 7.53, VTH 5.59 | VSS 8.60, IN 2.24, VINT 1.68, VDD 1.22, VTH 1.17 |
| VINT | VSS 16.83, casc 14.05, VDD 12.09, x 8.73, PDB 7.95 | VSS 9.21, casc 5.99, load 3.01, VDD 2.91, VCN 2.19 |
| IN | VSS 64.40, vcm 22.10, low 7.61, PDB 6.99, VTH 6.11 | VSS 63.81, PDB 22.91, low 7.61, drain 5.87, VDD 4.67 |
| vcm | IN 22.10, PDB 21.16, VSS 14.26, pdb_low 3.55, vcm_drain 3.01 | VSS 25.26, pdb_low 5.84, VDD 4.93, casc 3.27, IN 3.17 |

| Pair | before (fF) | after (fF) |
|---|---|---|
| x to vcm | 0.13 | 0.06 |
| x to vcm_top | 9.54 | none |
| x to IN | 2.27 | 2.24 |
| VINT to vcm | 0.40 | 0.06 |
| VINT to vcm_top | 6.01 | 0.12 |
| VINT to IN | 0.50 | 0.41 |
| IN to vcm | 22.10 | 3.17 |
| IN to vcm_top | 3.41 | 0.15 |

Magic returns the substrate capacitance to VSS, so x's 8.6 fF to VSS includes the ground capacitance
of its tracks, its leads and the four C_f bottom plates. VINT's 6 fF to casc and 3 fF to load lie
mostly in and under the cascode devices MKU and MC, whose drain and source stripes and leads
alternate. IN to PDB rose from 7.0 fF to 22.9 fF, because their tracks are now neighbours in the gate
channels. That coupling is in parallel with the photodiode's 5 pF.

## Packet and loop on the extracted core

signoff/pc_core.toml judges the extracted core alone. Its two benches make the bias lines from kit
devices (the bias circuit of the converter without its start-up, held by a .nodeset), load VINT with
the comparator's preamplifier, and drive every switch through kit standard cells.

The packet bench (core_packet) runs the frame reset for two periods, integrates 6 nA with no dumps,
dumps in periods 10 and 11, and integrates again. The ramp without dumps gives I·T over C_f, and the
charge balance over periods 10 to 19 gives the charge per dump as

Q = I·T·(10 − ΔV/ramp)/2,

where ΔV is VINT's change over those ten periods, so C_f cancels. Note that PDB's replica driver
returns over several periods after IN steps, so the ramps next to the reset and to the dumps are left
out, and the bench takes the mean of the ramps before and after the dumps. ramp_match_pct, the change
of the ramp across the dumps, reads about −1% on the schematic. It read −3% to −9% on the extracted
core while x and VINT carried their long wiring, and reads −1.8% to −1.9% now.

The core_loop bench parks VINT at either end of the VINT window and reports the worse end. Figures
at the three corners:

| Figure | Corner | Schematic | Extracted, 86b5708 | Extracted, this layout | Row |
|---|---|---|---|---|---|
| crossover_mhz (MHz) | tt | 10.10 | 4.48 | 7.63 | |
| crossover_mhz (MHz) | ss_cold | 10.30 | 4.56 | 7.69 | |
| crossover_mhz (MHz) | ff_hot | 9.09 | 3.84 | 6.77 | |
| pm_deg | tt | 105.88 | 115.68 | 106.98 | at least 55 |
| pm_deg | ss_cold | 99.67 | 110.21 | 101.19 | at least 55 |
| pm_deg | ff_hot | 111.79 | 119.26 | 112.43 | at least 55 |
| qpkt_fc (fC) | tt | 3.584 | 3.852 | 3.863 | 3.2 to 4.4 |
| qpkt_fc (fC) | ss_cold | 4.076 | 4.283 | 4.279 | 3.2 to 4.4 |
| qpkt_fc (fC) | ff_hot | 3.328 | 3.405 | 3.403 | 3.2 to 4.4 |
| swing_mv (mV), VINT's fall over the dump periods | tt | 109.9 | 95.6 | 110.9 | |
| swing_mv (mV), step of the first dump | ss_cold | not run | 99.0 | 114.7 | |
| swing_mv (mV), step of the first dump | ff_hot | 104.3 | 85.0 | 96.2 | |
| ramp_match_pct (%) | tt | −0.95 | −8.48 | −1.89 | |
| ramp_match_pct (%) | ss_cold | not run | −8.59 | −1.77 | |
| ramp_match_pct (%) | ff_hot | −0.74 | −3.40 | −1.81 | |

The crossover rose by 69% to 76% at every corner and is now about 25% below the schematic's. The
phase margin fell with it, to within 2 deg of the schematic's. VINT's fall over the two dump periods
(swing_mv) is now within 1 mV of the schematic's at tt. The packet itself did not move, since the
rewiring left the cup's plates as they were.

At the start of this work the converter's own packet bench, with pc_core's layout set in
signoff/photocounter.toml, gave 4.009 fC per packet at tt (against 3.987 fC on the schematic), a step
of 59.5 mV and a residue of 7.8% at the next decision (73.5 mV and 3.2% on the schematic), and its
integrator_loop bench a crossover of 4.5 MHz (9.6 MHz on the schematic). Those benches have not been
run on this layout. The two packet benches disagree on the schematic at tt (3.58 fC against 3.99 fC)
but not at the other corners. The core_packet bench dumps in two periods in a row, so the second
packet samples V_CM before it has recovered from the first, which may be the cause. It is not shown
yet.

The row's bounds come from the fill at 31 nA (70% to 97% at every corner), which needs 3.18 fC to
4.41 fC per packet. This bench reads up to 10% below the whole packet bench on the schematic (3.58 fC
against 3.99 fC at tt, 4.08 fC against 4.19 fC at ss_cold), so ss_cold is the corner to watch.

The extracted packet is 7.8% (tt), 5.0% (ss_cold) and 2.3% (ff_hot) above the schematic's. At tt,
0.11 fC of that is the remaining pa-to-pb wiring, about 0.10 fC the plates' other wiring and about
0.06 fC the rest of the core (scratch runs of the tt deck with those capacitors removed, on the layout
before the last 0.6 um move of pb's island). The layout of commit dc84658, with the plates on tracks
and columns, gave 6.671 fC at tt.

## VINT at the start of integration

After the frame reset VINT starts below VTH, by about 42 mV at tt and 270 mV at ff_hot one period
after the feedback switch closes (core_packet on the schematic). At ff_hot the packet bench therefore
measures with VINT between VTH − 270 mV and VTH − 130 mV, outside the window of VTH ± 120 mV. The
cause is in the core, not in the bench.

During the reset the OTA is in unity gain, so VINT sits at the summing node's level V_IN (0.274 V at tt,
0.207 V at ff_hot), far below the window. At that output level the NMOS cascode stack is squeezed: the
input devices' drain node (drain) is at 177 mV at ff_hot, against 242 mV to 243 mV while the loop
integrates with VINT at 0.42 V to 0.47 V. When the feedback switch closes, the stack opens up, drain
rises by 66 mV, and IN settles 0.89 mV lower than during the reset. The charge that this moves through
the photodiode's 5 pF and the input devices' gate capacitance is taken from C_f, which leaves VINT
about 240 mV low at ff_hot (extrapolated back to the switch's closing). At tt the same three figures
(drain's rise, IN's shift and VINT's offset) are 10 mV, 0.17 mV and 25 mV. V_IN is lowest at ff_hot,
where the input device's VGS is smallest, so the squeeze is worst there.

The bench does not cause it. Both reset periods of the bench end in the same state to within 0.1 mV,
which is also the operating point that the .nodeset starts from, and the offset builds up only after
the feedback switch closes. The converter starts every frame with the same reset, so its frames
should start below VTH in the same way (not run here). At ff_hot the charge is about 11.5 fC, some
three packets, and the whole-circuit frame benches already contain it.

## Where the figures come from

The extracted figures come from `signoff run signoff/pc_core.toml -j 1`, run on 2026-12-24 on commit
86b5708 (before) and on commits 14bc079, d082e13 and 6f89dfd (after, the same layout and the same
figures), each judging all three corners. The schematic figures come from `signoff sim
signoff/pc_core.toml BENCH --corner C --schematic` on the same benches. The figures of VINT's start come from the core_packet deck with VINT, x, IN, PDB, drain
and casc written out, run on the schematic at tt and ff_hot. The converter's own packet and
integrator_loop benches were not run on this layout.
