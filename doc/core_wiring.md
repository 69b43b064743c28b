# Wiring of the cup in the drawn core

The cup's plates (pa, the plate that goes from VSS to VREF, and pb, the plate that goes from V_CM to
IN) are wired locally in layout/pc_core.tcl. The four cup switches (MA1, MA2, MB1, MB2) sit in a row
of their own straight above the cup unit. Each plate's two switch drains are joined by a short Metal3
strap just under that row, and one Metal4 lead runs from each strap down across the capacitor channel
to its plate: pb's from a Metal5 island north of the unit, pa's from a Via4 on the bottom plate's right
margin. The two leads are 2.06 um apart, with a VSS Metal4 line between them that is tied to both VSS
tracks of the channel. Neither plate has a track or a column. Every other net of the core is routed as
before, on Metal3 tracks in the channels and Metal4 columns on the right.

The capacitor row is D CF CF D CUP D CF CF D: the cup has a dummy on each side, so IN's top plates are
not next to pb and x's bottom plates are not next to pa, and C_f and C_cup keep their common centroid.
In the capacitor channel x's track runs between two VSS tracks.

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

After, the layout drawn by this tree:

```
mkdir -p ~/.xschem && make netlist layout
signoff extract signoff/pc_core.toml pc_core
python3 scripts/cup_wiring.py
```

| Net | pa (fF) | pb (fF) |
|---|---|---|
| pa to pb | 0.329 | |
| VSS | 2.564 | 2.178 |
| IN | 0.069 | 0.444 |
| vcm | 0.263 | 0.372 |
| VREF | 0.317 | |
| P1 | 0.086 | |
| DMP | | 0.085 |
| CMB | | 0.082 |
| P2 | 0.072 | |
| x | 0.023 | 0.025 |
| low | 0.014 | 0.011 |
| VINT | 0.001 | |

pb no longer couples to PDB or VINT, and to x by 0.025 fF. Of the 0.329 fF that is left between pa and
pb, about 0.17 fF belongs to the unit itself (TopMetal1 over the bottom plate's margin, which every C_f
unit has as well) and about 0.16 fF to the TopMetal1 strap that leaves the top plate across that
margin and to pb's island. About 0.3 fF of pb's 0.444 fF to IN lies between the drain and source
leads of the dump switch MB2, which are 0.51 um apart. That charge returns within each period, because
pb goes back to V_CM before the next decision.

Before the redraw the pa and pb tracks ran side by side with VSS, IN and x across the whole capacitor
channel, and the pa and pb Metal4 columns were neighbours. Most of the coupling to pa and pb came from
those runs. The x track now has VSS on both sides in the capacitor channel, which also took IN to x from
11.25 fF to 2.27 fF.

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
out. The return is slower on the extracted core, so ramp_match_pct (the change of the ramp across the
dumps) reads −3% to −9% there against −1% on the schematic, and the bench takes the mean of the two
ramps. Taken alone, either ramp moves the charge per dump by about 1% (3.82 fC and 3.89 fC against
3.85 fC at tt).

| Figure | Corner | Schematic | Extracted, dc84658 | Extracted, redrawn | Row |
|---|---|---|---|---|---|
| qpkt_fc (fC) | tt | 3.584 | 6.671 | 3.852 | 3.2 to 4.4 |
| qpkt_fc (fC) | ss_cold | 4.076 | not run | 4.283 | 3.2 to 4.4 |
| qpkt_fc (fC) | ff_hot | 3.328 | not run | 3.405 | 3.2 to 4.4 |
| pm_deg | tt | 105.88 | not run | 115.68 | at least 55 |
| pm_deg | ss_cold | 99.67 | not run | 110.21 | at least 55 |
| pm_deg | ff_hot | not run | not run | 119.26 | at least 55 |

The row's bounds come from the fill at 31 nA (70% to 97% at every corner), which needs 3.18 fC to
4.41 fC per packet. This bench reads up to 10% below the whole packet bench on the schematic (3.58 fC
against 3.99 fC at tt, 4.08 fC against 4.19 fC at ss_cold), so ss_cold is the corner to watch.

The redrawn core's packet is 7.5% (tt), 5.1% (ss_cold) and 2.3% (ff_hot) above the schematic's. At tt,
0.11 fC of that is the remaining pa-to-pb wiring, about 0.10 fC the plates' other wiring and about
0.06 fC the rest of the core (scratch runs of the tt deck with those capacitors removed, on the layout
before the last 0.6 um move of pb's island).

The converter's own packet bench, with pc_core's layout set in signoff/photocounter.toml, gives 4.009 fC
per packet at tt on the redrawn core (109 dumps, V_IN − V_CM 0.12 mV), against 3.987 fC on the schematic
in sign-off run signoff-2026-12-23-ci4 and about 6.8 fC on the layout of dc84658 in the review of the
drawn core (finding D1). Its step is 59.5 mV and its residue 7.8%, against 73.5 mV and 3.2% on the
schematic. The loop's crossover on the extracted core is 4.5 MHz against 9.6 MHz at tt, most likely
because the wiring on x (67 fF, as in dc84658) loads VINT, which is not shown yet. Its integrator_loop
bench gives 115.8 deg at tt on the redrawn core. The two packet benches disagree on the schematic at tt
(3.58 fC against 3.99 fC) but not at the other corners. The core_packet bench dumps in two periods in a
row, so the second packet samples V_CM before it has recovered from the first, which may be the cause.
It is not shown yet.

The extracted figures come from `signoff run signoff/pc_core.toml -j 1` of 2026-12-24 on commit
56b4623. The schematic figures come from `signoff sim signoff/pc_core.toml BENCH --corner C
--schematic` on the same benches, and the dc84658 figure from `signoff sim signoff/pc_core.toml
core_packet --corner tt` on that commit's layout. The converter's figures come from `signoff sim
signoff/photocounter.toml packet --corner tt` and `signoff sim signoff/photocounter.toml
integrator_loop --corner tt` on commit 56b4623.
