# Wiring of the drawn core

The cup's plates (pa, the plate that goes from VSS to VREF, and pb, the plate that goes from V_CM to
IN) are wired locally in layout/pc_core.tcl. The four cup switches (MA1, MA2, MB1, MB2) sit in a row
of their own straight above the cup unit. Each plate's two switch drains are joined by a short Metal3
strap just under that row, and one Metal4 lead runs from each strap down across the capacitor channel
to its plate: pb's from a Metal5 island north of the unit, pa's from a Via4 on the bottom plate's right
margin. The two leads are 2.06 um apart, with a VSS Metal4 line between them that is tied to both VSS
tracks of the channel. Neither plate has a track or a column. Every other net of the core runs on
Metal3 tracks in the channels, and a net with tracks in several channels is joined by a Metal4 column.

The capacitor row is D CF CF D CUP D CF CF D: the cup has a dummy on each side, so C_f's top plates
are not next to pb and x's bottom plates are not next to pa, and C_f and C_cup keep their common
centroid.

C_f's input plate (y) is joined to IN by MSY while the loop integrates and to V_CM by MSC while C_f is
cleared at a frame start. It has one Metal3 track, the lowest of the capacitor channel, which IN had
before y was split off, and the four C_f top plates reach it with the same Metal4 leads. MSY and MSC
sit in the cup switches' row, right of MA2 and above CF3, with y on the two stripes that face each
other. Their y leads run straight down on Metal2 to the track, so y needs no column. The y track
crosses the cup's two Metal4 leads as IN's track did, and MSY's y stripe is 3.36 um from MA2's pa
stripe. The gate lines YIN and YCM leave upwards into two short tracks above that row, where no track
of y, IN, pa or pb runs, so no VSS shield was needed. IN keeps its track under the cup switches' row
for MB2 and MSY, and no longer has one among the capacitors' tracks.

The OTA's output (VINT) and C_f's output plate (x) are wired as short as the floor plan allows,
because every femtofarad on them loads the OTA (x is joined to VINT by the FB switch whenever the loop
integrates). The FB and RTH switches, PMOS and NMOS halves, sit in the switch row beside the reset
T-switch (MT1, MT2, MT3), just above the cup switches and C_f. x therefore has one short track under
that row and one in the capacitor channel, and VINT has a track under each of the two output rows and
one under the switch row. Their Metal4 columns stand among their own leads, at the median of their
tracks' ends, and every other net keeps its column on the right. VINT's and x's tracks are the ones
nearest their devices, with a free track beside them, and in the capacitor channel x has a free track
on each side. The RTH switches' source, VTHR, has the single track that VTH had.

In every channel the tracks are ordered so that IN, y, PDB, x and VINT are not next to a V_CM line
(vcm, vcm_top), x and VINT not next to IN or PDB, VINT not next to y, and YIN and YCM not next to y or
IN. Where the channel has no other net to put between them, a VSS track is added as a shield. The
columns on the right are ordered by the same rule. IN and PDB may be neighbours, because their
coupling is in parallel with the photodiode's 5 pF, and y may lie beside IN or x.


## Extracted wiring of pa and pb

The tables give the capacitance from pa and pb to every other net in the extracted core, summed over
Magic's wiring capacitors. The cap_cmim devices themselves are not in the tables, which
scripts/cup_wiring.py prints from an extracted netlist (build/extracted/pc_core.spice by default).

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

Now, the layout of commit 1a8cbf6, from the netlist that its sign-off run extracted (see the last
section):

```
signoff run signoff/pc_core.toml --out build/pc_core
python3 scripts/cup_wiring.py build/pc_core/netlists/pc_core.spice
```

| Net | pa (fF) | pb (fF) |
|---|---|---|
| pa to pb | 0.328 | |
| VSS | 2.678 | 2.295 |
| IN | 0.026 | 0.405 |
| vcm | 0.262 | 0.371 |
| VREF | 0.317 |  |
| P1 | 0.086 |  |
| DMP |  | 0.085 |
| CMB |  | 0.081 |
| P2 | 0.072 |  |
| y | 0.049 | 0.040 |
| x | 0.028 | 0.030 |
| low | 0.011 | 0.009 |

pb no longer couples to PDB or VINT, and to x by 0.030 fF. Of the 0.328 fF that is left between pa and
pb, about 0.17 fF belongs to the unit itself (TopMetal1 over the bottom plate's margin, which every C_f
unit has as well) and about 0.16 fF to the TopMetal1 strap that leaves the top plate across that
margin and to pb's island. About 0.3 fF of pb's 0.405 fF to IN lies between the drain and source leads of the
dump switch MB2, which are 0.51 um apart. That charge returns within each period, because pb goes back
to V_CM before the next decision. Splitting y off IN left the plates' figures as they were, except
that about 0.05 fF from pa and 0.04 fF from pb moved from IN to y with the capacitor channel's track.

Before the redraw of dc84658 the pa and pb tracks ran side by side with VSS, IN and x across the whole
capacitor channel, and the pa and pb Metal4 columns were neighbours. Most of the coupling to pa and pb
came from those runs.

## Extracted wiring of y

| Net | y (fF) |
|---|---|
| VSS | 9.05 |
| x | 2.16 |
| IN | 0.63 |
| vcm | 0.47 |
| YIN | 0.07 |
| YCM | 0.07 |
| pa | 0.05 |
| pb | 0.04 |
| VINT | none |
| Total | 12.5 |

These are the extracted figures of the layout of commit 1a8cbf6. Magic returns the substrate
capacitance to VSS, so y's 9.05 fF to VSS includes the ground capacitance of its track, its leads and
the four C_f top plates' islands. y to x (2.16 fF) lies mostly between the y and x tracks of the
capacitor channel and adds to C_f, as IN to x (2.24 fF) did on the same tracks before. While MSY is
closed, y and IN are one node, with 110.3 fF of wiring to other nets against IN's 113.9 fF before.

## Extracted wiring of x, VINT, IN and vcm

The tables give each net's total wiring capacitance (the sum over every capacitor that Magic extracts
on it), its five largest couplings, and the couplings that load the output or move V_CM. The layout of
commit 86b5708 had the cup's corner already redrawn and every column on the right, and the layout of
commit aa51013 is the last one before y was split off. To print the tables, you extract both layouts
and give the earlier netlist with --before:

```
python3 scripts/cup_wiring.py --before OLD/build/extracted/pc_core.spice NEW/build/extracted/pc_core.spice
```

| Net | Total, 86b5708 (fF) | Total, aa51013 (fF) | Total, 1a8cbf6 (fF) |
|---|---|---|---|
| x | 67.1 | 15.4 | 15.5 |
| VINT | 83.1 | 29.1 | 29.1 |
| IN | 122.2 | 113.9 | 99.1 |
| vcm | 71.1 | 57.6 | 58.5 |
| y | | | 12.5 |

| Net | Largest couplings, 86b5708 (fF) | Largest couplings, 1a8cbf6 (fF) |
|---|---|---|
| x | VSS 28.04, vcm_top 9.54, VINT 8.73, pdb_low 7.53, VTH 5.59 | VSS 8.67, y 2.16, VINT 1.68, VDD 1.22, VTHR 1.17 |
| VINT | VSS 16.83, casc 14.05, VDD 12.09, x 8.73, PDB 7.95 | VSS 9.21, casc 5.99, load 3.01, VDD 2.91, VCN 2.19 |
| IN | VSS 64.40, vcm 22.10, low 7.61, PDB 6.99, VTH 6.11 | VSS 50.41, PDB 22.91, low 7.61, drain 5.87, VDD 4.67 |
| vcm | IN 22.10, PDB 21.16, VSS 14.26, pdb_low 3.55, vcm_drain 3.01 | VSS 25.60, pdb_low 5.84, VDD 4.93, casc 3.27, IN 3.19 |

| Pair | 86b5708 (fF) | aa51013 (fF) | 1a8cbf6 (fF) |
|---|---|---|---|
| x to vcm | 0.13 | 0.06 | 0.07 |
| x to vcm_top | 9.54 | none | none |
| x to IN | 2.27 | 2.24 | 0.11 |
| VINT to vcm | 0.40 | 0.06 | 0.06 |
| VINT to vcm_top | 6.01 | 0.12 | 0.12 |
| VINT to IN | 0.50 | 0.41 | 0.41 |
| IN to vcm | 22.10 | 3.17 | 3.19 |
| IN to vcm_top | 3.41 | 0.15 | 0.06 |

Magic returns the substrate capacitance to VSS, so x's 8.7 fF to VSS includes the ground capacitance
of its tracks, its leads and the four C_f bottom plates. VINT's 6 fF to casc and 3 fF to load lie
mostly in and under the cascode devices MKU and MC, whose drain and source stripes and leads
alternate. IN to PDB rose from 7.0 fF to 22.9 fF when the x and VINT columns moved among their leads,
because the IN and PDB tracks became neighbours in the gate channels. That coupling is in parallel
with the photodiode's 5 pF. IN's track in the capacitor channel ran on to IN's column on the right,
while y's track ends at CF4, so IN lost 13.4 fF to VSS with 1a8cbf6 and y has 9.05 fF.

## Packet and loop on the extracted core

signoff/pc_core.toml judges the extracted core alone. Its two benches make the bias lines from kit
devices (the bias circuit of the converter without its start-up, held by a .nodeset), load VINT with
the comparator's preamplifier, and drive every switch through kit standard cells. MSY is held closed
and MSC open, so y stays on IN.

The packet bench (core_packet) runs the frame reset for two periods, integrates 6 nA with no dumps,
dumps in periods 10 and 11, and integrates again. The ramp without dumps gives I·T over C_f, and the
charge balance over periods 10 to 19 gives the charge per dump as

Q = I·T·(10 − ΔV/ramp)/2,

where ΔV is VINT's change over those ten periods, so C_f cancels. Note that PDB's replica driver
returns over several periods after IN steps, so the ramps next to the reset and to the dumps are left
out, and the bench takes the mean of the ramps before and after the dumps. ramp_match_pct is the
change of the ramp across the dumps.

The core_loop bench parks VINT at either end of the VINT window and reports the worse end. Since
commit 0e75b4f both benches take VREF at 0.298 V instead of 0.31 V, which scales the packet by 0.96,
so the packets of aa51013 below are not directly comparable with the others. Figures at the three
corners:

| Figure | Corner | Schematic, 0e75b4f | Extracted, aa51013 (VREF 0.31 V) | Extracted, 1a8cbf6 | Row |
|---|---|---|---|---|---|
| crossover_mhz (MHz) | tt | 10.06 | 7.63 | 7.62 | |
| crossover_mhz (MHz) | ss_cold | 10.25 | 7.69 | 7.68 | |
| crossover_mhz (MHz) | ff_hot | 9.08 | 6.77 | 6.78 | |
| pm_deg | tt | 105.57 | 106.98 | 106.64 | at least 55 |
| pm_deg | ss_cold | 98.63 | 101.19 | 100.03 | at least 55 |
| pm_deg | ff_hot | 111.61 | 112.43 | 112.25 | at least 55 |
| qpkt_fc (fC) | tt | 3.582 | 3.863 | 3.723 | 3.2 to 4.4 |
| qpkt_fc (fC) | ss_cold | 3.906 | 4.279 | 4.095 | 3.2 to 4.4 |
| qpkt_fc (fC) | ff_hot | 3.173 | 3.403 | 3.393 | 3.2 to 4.4 |
| swing_mv (mV), VINT's fall over the two dump periods | tt | 109.4 | 110.9 | 105.8 | |
| swing_mv (mV) | ss_cold | 110.8 | 114.7 | 108.6 | |
| swing_mv (mV) | ff_hot | 91.1 | 96.2 | 85.5 | |
| ramp_match_pct (%) | tt | −0.90 | −1.89 | −1.69 | |
| ramp_match_pct (%) | ss_cold | −1.12 | −1.77 | −2.11 | |
| ramp_match_pct (%) | ff_hot | −1.09 | −1.81 | −4.14 | |

Splitting y off IN left the loop as it was: the crossover is within 0.2% and the phase margin within
1.2 deg of aa51013's. The crossover is about 25% below the schematic's at every corner. The extracted
packet is 3.9% (tt), 4.8% (ss_cold) and 6.9% (ff_hot) above the schematic's. At ff_hot the schematic
gives 3.173 fC, under the row's 3.2 fC, and the extracted core 3.393 fC, 6% above it, so that corner
has the least margin. The ramp across the dumps changes by −4.1% at ff_hot on the extracted core,
against −1.8% on aa51013 and −1.1% on the schematic. Its cause is not traced. The packet takes the mean
of the two ramps, which moves it by about 0.2% for that mismatch.

The row's bounds come from the fill at 31 nA (70% to 97% at every corner), which needs 3.18 fC to
4.41 fC per packet.

## Where the figures come from

The extracted figures of this layout come from `signoff run signoff/pc_core.toml -j 3`, run on
2026-12-25 on commit 1a8cbf6 (SIGNOFF PASS), and the tables of y and of the plates from the netlist
that this run extracted. Commit f2cd065 then took VTH out of the core's ports, which removed an
unconnected Metal3 stub. The same run on f2cd065 ended SIGNOFF PASS, and scripts/cup_wiring.py on
its extraction gives every figure here within 0.1 fF (IN 99.0 fF against 99.1 fF). The schematic figures come from `signoff sim signoff/pc_core.toml core_loop core_packet
--schematic -j 3` on the same tree. The figures of aa51013 and 86b5708 come from the runs that the earlier version of
this document names (`signoff run signoff/pc_core.toml -j 1` on 2026-12-24), and aa51013's wiring
tables from an extraction of the layout of b95d5e0, which draws the same core.
