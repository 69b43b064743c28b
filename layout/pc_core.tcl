# pc_core drawn from the kit's device generators (Magic, IHP SG13G2)
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pc_core.tcl
#
# writes build/layout/pc_core.gds (or $LAYOUT_DIR/pc_core.gds). Nothing it writes is committed.
#
# Floor plan, top to bottom: the PMOS loads and cascodes, the NMOS cascodes, the input devices, the
# input sinks with the reset, FB and RTH switches, the four cup switches and C_f's two input-plate
# switches, then the capacitors. Each
# transistor row has a wiring channel below it for its sources, drains and guard ring (Metal2 down to
# a Metal3 track) and one above it for its gates (Metal2 up to a Metal3 track). A net with tracks in
# more than one place is joined by one Metal4 column: VINT and x among their own leads, every other
# net on the right. Every device sits in its own guard ring (NMOS rings to VSS, PMOS rings to VDD).
#
# The OTA's output (VINT) and C_f's output plate (x) are kept short. The FB and RTH switches, both
# halves, sit in the switch row next to the reset switches and straight above C_f, so x has only a
# short track there and one in the capacitor channel. VINT's and x's tracks are the ones nearest
# their devices, with a free track beside them. In every channel, IN, PDB, x and VINT are kept off
# the V_CM lines (vcm, vcm_top), and x and VINT off IN and PDB, by the track order or a VSS track in
# between; the columns on the right follow the same rule. With all columns on the right, x and VINT
# carried 67 fF and 83 fF of wiring and IN coupled 22 fF to vcm.
#
# The cup's plates (pa, pb) have no track and no column. Their switches sit in a short row straight
# above the cup unit, each plate's two drains are joined by a Metal3 strap just under that row, and
# one Metal4 lead runs from each strap down across the capacitor channel to its plate. Routed like the
# other nets, the plates ran beside each other and beside IN and x across the whole core, and the
# wiring between pa and pb (11.5 fF) nearly doubled the packet.
#
# C_f's input plate (y) has one track, the lowest of the capacitor channel, where IN's track was. Its
# switches MSY (to IN) and MSC (to vcm) sit beside the cup switches above CF3, with y on the two
# stripes that face each other, and their y leads go straight down on Metal2 to that track. y is kept
# off the V_CM lines and VINT as IN is. The gate lines YIN and YCM leave upwards into the short gate
# tracks above the cup switches, away from y, IN, pa and pb, because their edges couple charge into
# the integrator.
#
# Matching: the V_CM and PDB replica units (MV*, MP*) sit in the middle of the input device's units in
# each of the four stacked rows, so that they share the input stack's centroid (first-cut review C3).
# The four C_f units and the C_cup unit are one row of equal cap_cmim units with dummies, in the order
# D CF CF D CUP D CF CF D, so that C_f and C_cup share their centroid. The dummies on both sides of the
# cup keep y's top plates away from pb and x's bottom plates away from pa, and give every active unit
# the same kind of neighbour on one side at least.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
drc off
snap internal
load pc_core -silent

# ---------------------------------------------------------------- what is drawn
# transistor: name type w(um, one finger) l(um) fingers drain source gate
# Parallel units of the schematic are drawn as fingers of one device (LVS merges them); the
# schematic's per-unit comment gives the reason for each size.
set rows {
  {
    {ML_L  pmos 4 2    3 load     VDD      VBP}
    {MVL   pmos 4 2    1 vcm_load VDD      VBP}
    {MPL   pmos 4 2    1 pdb_load VDD      VBP}
    {ML_R  pmos 4 2    3 load     VDD      VBP}
    {MC_L  pmos 4 0.5  3 VINT     load     VCP}
    {MVC   pmos 4 0.5  1 vcm_top  vcm_load VCP}
    {MPC   pmos 4 0.5  1 PDB      pdb_load VCP}
    {MC_R  pmos 4 0.5  3 VINT     load     VCP}
    {MDP1  pmos 10 10  1 VDD      VDD      PDB}
    {MDP2  pmos 10 10  1 VDD      VDD      PDB}
  }
  {
    {MKU_L nmos 4 0.5  6 VINT     casc     VCN}
    {MVKU  nmos 4 0.5  2 vcm_top  vcm_casc VCN}
    {MPKU  nmos 4 0.5  2 PDB      pdb_casc VCN}
    {MKU_R nmos 4 0.5  6 VINT     casc     VCN}
    {MK_L  nmos 4 0.5  3 casc     drain    VCN}
    {MVK   nmos 4 0.5  1 vcm_casc vcm_drain VCN}
    {MPK   nmos 4 0.5  1 pdb_casc pdb_drain VCN}
    {MK_R  nmos 4 0.5  3 casc     drain    VCN}
  }
  {
    {MU_L  nmos 8 0.5 12 drain     low     IN}
    {MVU   nmos 8 0.5  4 vcm_drain vcm_low vcm}
    {MPU   nmos 8 0.5  4 pdb_drain pdb_low PDB}
    {MU_R  nmos 8 0.5 12 drain     low     IN}
  }
  {
    {MI_L  nmos 4 0.5  6 low      VSS  IN}
    {MVI   nmos 4 0.5  2 vcm_low  VSS  vcm}
    {MPI   nmos 4 0.5  2 pdb_low  VSS  PDB}
    {MI_R  nmos 4 0.5  6 low      VSS  IN}
    {MT3   nmos 0.5 0.13 1 mid    vcm  RUGB}
    {MT1   nmos 0.5 0.13 1 IN     mid  RUG}
    {MT2   nmos 0.5 0.13 1 mid    VINT RUG}
    {MFBN  nmos 1 0.13 1 x        VINT FB}
    {MFBP  pmos 1 0.13 1 x        VINT FBB}
    {MRTN  nmos 1 0.13 1 x        VTHR RTH}
    {MRTP  pmos 1 0.13 1 x        VTHR RTHB}
    {MS    nmos 8 0.13 1 IN       PDB  PDS}
    {MVF   nmos 1 1    1 VDD      vcm  vcm_top}
    {MVS   nmos 3 1    1 vcm      VSS  vcm}
  }
  {
    {MB2   nmos 0.5 0.13 1 IN     pb   DMP}
    {MB1   nmos 0.5 0.13 1 pb     vcm  CMB}
    {MA1   nmos 0.5 0.13 1 VSS    pa   P1}
    {MA2   nmos 0.5 0.13 1 pa     VREF P2}
    {MSY   nmos 0.5 0.13 1 IN     y    YIN}
    {MSC   nmos 0.5 0.13 1 y      vcm  YCM}
  }
}
# The cup switches' drain and source are swapped where that puts each plate's two drains on the
# stripes that face each other (LVS does not tell them apart), and MSY and MSC face y the same way.

# capacitor: name side(um) top-plate bottom-plate
set caps {
  {DL   2.78 VSS     VSS}
  {CF1  2.78 y       x}
  {CF2  2.78 y       x}
  {DCL  2.78 VSS     VSS}
  {CCUP 2.78 pb      pa}
  {DCR  2.78 VSS     VSS}
  {CF3  2.78 y       x}
  {CF4  2.78 y       x}
  {DR   2.78 VSS     VSS}
  {CVZ  20   vcm_top VSS}
}
set ports {VDD VSS IN PDB VREF VBP VCP VCN VINT P1 P2 DMP CMB RUG RUGB RTH RTHB FB FBB PDS VTHR YIN YCM}
set plates {pa pb}
# C_f's input plate has only the capacitors' track, which its switches' drains reach directly
set direct {y}
set cupname CCUP

# ---------------------------------------------------------------- drawing helpers
set pitch 0.56        ;# track and column pitch: 0.2 um wire, via pads 0.29 um, 0.21 um space
set gap 2.0           ;# between guard rings of neighbouring devices
set cupgap 1.2        ;# between the cup switches' rings, so both straps fit between the neighbours' leads
set margin 0.9        ;# from a device's wells and implants to the first track
set strapdrop 0.6     ;# from the cup switches' rings down to the plate straps

proc g {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
  box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  paint $layer
}
# a via of layer n (1 to 4) at x y: a 0.2 um cut square (Magic draws the 0.19 um cut inside it), the
# lower metal pad long along "v" (vertical) or "h", the upper metal pad long the other way
proc via {n x y dir} {
  set lo [expr {$n == 1 ? "m1" : "m$n"}]
  set hi "m[expr {$n + 1}]"
  set e [expr {$n == 1 ? 0.105 : 0.1}]
  if {$dir eq "v"} {
    rect $lo [expr {$x - $e}] [expr {$y - 0.145}] [expr {$x + $e}] [expr {$y + 0.145}]
    rect $hi [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
  } else {
    rect $lo [expr {$x - 0.145}] [expr {$y - $e}] [expr {$x + 0.145}] [expr {$y + $e}]
    rect $hi [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
  }
  rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc lunion {a b} { foreach x $b { if {$x ni $a} { lappend a $x } }; return $a }
proc lfilter {a b} { set out {}; foreach x $a { if {$x ni $b} { lappend out $x } }; return $out }

# ring height and width of a generated transistor (guard ring centre lines), gate contacts top and bottom
proc ring_h {w} { return [expr {$w + 1.18}] }
proc ring_w {l nf} { return [expr {1.02 + $nf * ($l + 0.38)}] }
proc body {type} { return [expr {$type eq "pmos" ? "VDD" : "VSS"}] }

# Pairs of nets whose tracks or columns must not be neighbours: a moving net beside the summing node
# or the cup's common-mode lines, the output beside the summing node, or the gate line of a y switch
# beside y or IN.
set clashes {
  {IN vcm} {IN vcm_top} {PDB vcm} {PDB vcm_top}
  {x vcm} {x vcm_top} {x IN} {x PDB}
  {VINT vcm} {VINT vcm_top} {VINT IN} {VINT PDB}
  {y vcm} {y vcm_top} {y VINT}
  {YIN y} {YIN IN} {YCM y} {YCM IN}
}
proc clash {a b} {
  foreach pair $::clashes {
    if {($a eq [lindex $pair 0] && $b eq [lindex $pair 1]) || ($a eq [lindex $pair 1] && $b eq [lindex $pair 0])} {
      return 1
    }
  }
  return 0
}
# reorder a list of tracks so that no clashing pair are neighbours; where no net of the list can go
# between them and shield is 1, one VSS track is put in as a shield
proc separate {nets before {shield 1}} {
  set out {}
  set last $before
  set rest $nets
  while {[llength $rest]} {
    set pick -1
    for {set i 0} {$i < [llength $rest]} {incr i} {
      if {$last eq "" || ![clash $last [lindex $rest $i]]} { set pick $i; break }
    }
    if {$pick < 0 && $shield && "VSS" ni $out} {
      lappend out VSS
      set last VSS
      continue
    }
    if {$pick < 0} { set pick 0 }
    set last [lindex $rest $pick]
    lappend out $last
    set rest [lreplace $rest $pick $pick]
  }
  return $out
}

# The output (VINT) and C_f's output plate (x) take their columns among their own leads, so that
# their tracks stay short; every other net joins its tracks on the right.
set inner {VINT x}

# nets that each row sends down (drains, sources, rings) and up (gates)
set down {}; set up {}
foreach row $rows {
  set d {}; set u {}
  foreach dev $row {
    lassign $dev name type w l nf dn sn gn
    set d [lunion $d [list $dn $sn [body $type]]]
    set u [lunion $u [list $gn]]
  }
  lappend down [lfilter $d [concat $plates $direct]]; lappend up $u
}
set capnets {}
foreach c $caps { set capnets [lunion $capnets [lrange $c 2 3]] }
set capnets [lfilter $capnets $plates]
# Capacitor channel, from the capacitors up ("-" is a free track). x's track has a free track on
# each side, and vcm_top's track, which starts at the V_CM decoupling unit, does not run beside it.
set order {y VSS vcm_top - x -}
set capnets [concat $order [lfilter $capnets $order]]
lset down end [lunion {VSS IN VREF} [lindex $down end]]

# ---------------------------------------------------------------- floor plan, bottom up
# channel k lies above row k (rows numbered from the top, the capacitors are row 5): its lower tracks
# take the gates of row k (or the capacitors), its upper tracks the drains and sources of row k-1.
set nrows [llength $rows]
set capside 0
foreach c $caps { set capside [expr {max($capside, [lindex $c 1] + 1.2)}] }
set rowtop($nrows) [expr {$capside + 2.2}]
for {set k $nrows} {$k >= 0} {incr k -1} {
  set lower [expr {$k == $nrows ? $capnets : [separate [lindex $up $k] ""]}]
  # put the output's drains on the tracks nearest their row, after a free track
  set upper {}
  if {$k > 0} {
    set nets [lindex $down [expr {$k - 1}]]
    set upper [separate [concat [lfilter $nets $inner] [lfilter $inner [lfilter $inner $nets]]] [lindex $lower end]]
    set first [llength $upper]
    foreach net $inner { if {$net in $upper} { set first [expr {min($first, [lsearch $upper $net])}] } }
    if {$first < [llength $upper]} { set upper [linsert $upper $first -] }
  }
  # note every VSS track that no device reaches (a shield)
  set given(lo) [expr {$k == $nrows ? $capnets : [lindex $up $k]}]
  set given(hi) [expr {$k == 0 ? {} : [lindex $down [expr {$k - 1}]]}]
  foreach grp {lo hi} list [list $lower $upper] {
    if {"VSS" in $list && "VSS" ni $given($grp)} { set shield($k,$grp) [lsearch $list VSS] }
    set trackorder($k,$grp) $list
  }
  set y [expr {$rowtop($k) + $margin}]
  foreach net $lower { set track($k,lo,$net) [g $y]; set y [expr {$y + $pitch}] }
  foreach net $upper { set track($k,hi,$net) [g $y]; set y [expr {$y + $pitch}] }
  if {$k == 0} { break }
  set h 0
  foreach dev [lindex $rows [expr {$k - 1}]] { set h [expr {max($h, [ring_h [lindex $dev 2]])}] }
  set rowy([expr {$k - 1}]) [g [expr {$y - $pitch + $margin + 0.46}]]
  set rowtop([expr {$k - 1}]) [expr {$rowy([expr {$k - 1}]) + $h + 0.46}]
}

# every place where a net reaches a track: net -> list of {x channel group}
array set reach {}
# Metal4 lines drawn so far, which the inner columns keep clear of
set m4 {}
proc m4v {x y1 y2} {
  rect m4 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
  lappend ::m4 [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}
# a vertical lead of a net from y to its track in channel k (group lo or hi), on Metal2 with a Via2 at
# the track, or on Metal4 with a Via3
proc lead {net x y k grp layer} {
  set yt $::track($k,$grp,$net)
  if {$layer eq "m4"} {
    m4v $x $y $yt
  } else {
    rect $layer [expr {$x - 0.1}] [expr {min($y, $yt)}] [expr {$x + 0.1}] [expr {max($y, $yt)}]
  }
  if {$layer eq "m2"} { via 2 $x $yt v } else { via 3 $x $yt h }
  lappend ::reach($net) [list $x $k $grp]
}

# ---------------------------------------------------------------- capacitor positions
# left edge of each unit, and the cup's two lead positions: the top plate's lead over the left part of
# the plate, the bottom plate's on its right margin, 2.06 um apart
set x 0.0
set cupindex 0
foreach c $caps {
  lassign $c name side
  set wc [expr {$side + 1.2}]
  set capx($name) $x
  if {$name eq $cupname} {
    set cupindex [lsearch -index 0 $caps $name]
    set platex(pb) [expr {$x + 1.42}]
    set platex(pa) [expr {$x + $wc - 0.5}]
  }
  set x [expr {$x + $wc + 1.2}]
}

# ---------------------------------------------------------------- transistors
# The cup switches start 4.26 um left of the cup's centre line: with 1.2 um between rings that puts
# pb's drains at -3.24 um and -1.02 um and pa's at +2.22 um and +4.44 um from it, so each strap stays
# clear of the other plate's lead and of the neighbouring units' leads (+-5.18 um). MSY and MSC follow
# at the same spacing, which puts y's drains at +7.80 um and +9.90 um, 3.36 um from pa's nearest.
set right 0
set last [expr {$nrows - 1}]
array set strap {}
for {set r 0} {$r < $nrows} {incr r} {
  set x [expr {$r == $last ? $capx($cupname) + 1.99 - 4.26 : 0.0}]
  set rowgap [expr {$r == $last ? $cupgap : $gap}]
  set y0 $rowy($r)
  set ystrap [expr {$y0 - $strapdrop}]
  foreach dev [lindex $rows $r] {
    lassign $dev name type w l nf dn sn gn
    set p [sg13g2::sg13_lv_${type}_defaults]
    dict set p w $w; dict set p l $l; dict set p nf $nf
    dict set p guard 1; dict set p conn_gates 1; dict set p topc 1; dict set p botc 1
    # the generator's own terminal vias break M2 spacing and area rules; this script draws them
    dict set p viasrc 0; dict set p viadrn 0; dict set p viagate 0
    box [g $x]um [g $y0]um [g $x]um [g $y0]um
    magic::gencell sg13g2::sg13_lv_$type $name {*}$p
    set hr [ring_h $w]
    set ymid [expr {$y0 + $hr / 2.0}]
    set ygate [expr {$y0 + $hr - 0.37}]
    # drains (even stripes) and sources (odd stripes), down to channel r+1
    for {set i 0} {$i <= $nf} {incr i} {
      set xs [expr {$x + 0.51 + $i * ($l + 0.38)}]
      set net [expr {$i % 2 ? $sn : $dn}]
      via 1 $xs $ymid v
      if {$net in $plates} {
        # plate drain, down to its strap
        rect m2 [expr {$xs - 0.1}] $ystrap [expr {$xs + 0.1}] $ymid
        via 2 $xs $ystrap v
        lappend strap($net) $xs
        set strapy $ystrap
      } else {
        lead $net $xs $ymid [expr {$r + 1}] [expr {$net in $direct ? "lo" : "hi"}] m2
      }
    }
    # guard ring, from its left side down to channel r+1
    set b [body $type]
    via 1 $x $ymid v
    lead $b $x $ymid [expr {$r + 1}] hi m2
    # gate, from its top contact up to channel r; single contacts get Metal1 for the minimum area
    set xg [expr {$x + 0.51 + ($l + 0.38) / 2.0}]
    if {$nf == 1} {
      rect m1 [expr {$xg - 0.285}] [expr {$ygate - 0.08}] [expr {$xg + 0.285}] [expr {$ygate + 0.08}]
      set yb [expr {$y0 + 0.37}]
      rect m1 [expr {$xg - 0.285}] [expr {$yb - 0.08}] [expr {$xg + 0.285}] [expr {$yb + 0.08}]
    }
    via 1 $xg $ygate h
    lead $gn $xg $ygate $r lo m2
    set x [expr {$x + [ring_w $l $nf] + $rowgap}]
  }
  set right [expr {max($right, $x)}]
}

# plate straps, each with a Metal4 lead down to its plate
foreach net $plates {
  set xs [lsort -real [concat $strap($net) $platex($net)]]
  rect m3 [expr {[lindex $xs 0] - 0.145}] [expr {$strapy - 0.1}] [expr {[lindex $xs end] + 0.145}] [expr {$strapy + 0.1}]
  via 3 $platex($net) $strapy h
  lappend m4 [list $platex($net) $strapy $strapy]
}

# ---------------------------------------------------------------- capacitors
# Bottom plate (Metal5): Via4 on the plate's margin, Metal4 up to the channel. Top plate: TopMetal1
# north out of the plate, TopVia1 to a Metal5 island, Via4, Metal4 up to the channel. The tops of the
# plates are aligned under the channel, so that the small units have short leads. The cup's leads end
# at its straps instead. Units left of the cup take their bottom-plate lead on the left margin, so that
# the leads of the row are mirrored about the cup.
set k $nrows
set index 0
foreach c $caps {
  lassign $c name side top bot
  set p [sg13g2::cap_cmim_defaults]
  dict set p w $side; dict set p l $side
  set wc [expr {$side + 1.2}]
  set x $capx($name)
  box [g $x]um [g [expr {$capside - $wc}]]um [g $x]um [g [expr {$capside - $wc}]]um
  magic::gencell sg13g2::cap_cmim $name {*}$p
  set yb [g [expr {$capside - $wc}]]
  set xc [expr {$x + $wc / 2.0}]
  set yc [expr {$yb + $wc / 2.0}]
  # bottom plate
  set xb [expr {$index < $cupindex ? $x + 0.5 : $x + $wc - 0.5}]
  via 4 $xb $yc h
  if {$bot in $plates} {
    m4v $xb $yc $strapy
  } else {
    lead $bot $xb $yc $k lo m4
  }
  # top plate
  # the cup's island sits 0.6 um further from its own bottom plate
  if {$top in $plates} { set xc $platex($top) }
  set yv [expr {$yb + $wc + ($top in $plates ? 1.6 : 1.0)}]
  rect m6 [expr {$xc - 0.82}] $yc [expr {$xc + 0.82}] [expr {$yv + 0.82}]
  rect m5 [expr {$xc - 0.45}] [expr {$yv - 0.45}] [expr {$xc + 0.45}] [expr {$yv + 0.45}]
  rect via5 [expr {$xc - 0.31}] [expr {$yv - 0.31}] [expr {$xc + 0.31}] [expr {$yv + 0.31}]
  via 4 $xc $yv h
  if {$top in $plates} {
    m4v $xc $yv $strapy
  } else {
    lead $top $xc $yv $k lo m4
  }
  set right [expr {max($right, $x + $wc + 1.2)}]
  incr index
}

# VSS shield between the cup's two leads, tied to both VSS tracks that it crosses
set xs [expr {($platex(pa) + $platex(pb)) / 2.0}]
m4v $xs [expr {$capside + 0.2}] $strapy
foreach grp {lo hi} { via 3 $xs $track($k,$grp,VSS) h }

# ---------------------------------------------------------------- tracks and columns
# shield tracks start under the first lead of the tracks beside them
foreach key [array names shield] {
  lassign [split $key ,] k grp
  foreach i $shield($key) {
    set xs {}
    foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
      set net [lindex $trackorder($k,$grp) $j]
      if {$net eq "" || $net eq "VSS"} { continue }
      foreach rch $reach($net) { lassign $rch xr kr gr; if {$kr == $k && $gr eq $grp} { lappend xs $xr } }
    }
    if {[llength $xs]} { lappend reach(VSS) [list [tcl::mathfunc::min {*}$xs] $k $grp] }
  }
}

# an inner column keeps 0.6 um from every other Metal4 line beside it
proc free_column {xwant y1 y2} {
  for {set n 0} {$n < 400} {incr n} {
    foreach x [list [expr {$xwant + $n * 0.05}] [expr {$xwant - $n * 0.05}]] {
      set ok 1
      foreach seg $::m4 {
        lassign $seg xs s1 s2
        if {$s2 + 0.6 > $y1 && $s1 - 0.6 < $y2 && abs($x - $xs) < 0.6} { set ok 0; break }
      }
      if {$ok} { return [g $x] }
    }
  }
  error "no room for a column near $xwant"
}

# right-hand columns in an order that keeps clashing nets apart
set multis {}
foreach net [lsort [array names reach]] {
  set keys {}
  foreach rch $reach($net) { set keys [lunion $keys [list [lrange $rch 1 2]]] }
  if {[llength $keys] > 1 && $net ni $inner} { lappend multis $net }
}
set colorder [separate $multis "" 0]
set col [expr {$right + 1.0}]
foreach net $colorder { set colx($net) [g $col]; set col [expr {$col + $pitch}] }

foreach net [lsort [array names reach]] {
  # group the reaches by track
  array unset t
  foreach rch $reach($net) {
    lassign $rch xr k grp
    lappend t($k,$grp) $xr
  }
  set keys [array names t]
  set multi [expr {[llength $keys] > 1}]
  if {$multi && $net in $inner} {
    # median of the tracks' ends, over the span of the tracks
    set ends {}
    set yts {}
    foreach key $keys {
      lassign [split $key ,] k grp
      set xs [lsort -real $t($key)]
      lappend ends [lindex $xs 0] [lindex $xs end]
      lappend yts $track($k,$grp,$net)
    }
    set ends [lsort -real $ends]
    set n [llength $ends]
    set xwant [expr {([lindex $ends [expr {$n / 2 - 1}]] + [lindex $ends [expr {$n / 2}]]) / 2.0}]
    set ya [expr {[tcl::mathfunc::min {*}$yts] - 0.3}]
    set yb [expr {[tcl::mathfunc::max {*}$yts] + 0.3}]
    set xc [free_column $xwant $ya $yb]
    lappend m4 [list $xc $ya $yb]
  } elseif {$multi} {
    set xc $colx($net)
  }
  set ys {}
  foreach key $keys {
    lassign [split $key ,] k grp
    set yt $track($k,$grp,$net)
    set xs [lsort -real $t($key)]
    if {$multi} { set xs [lsort -real [concat $xs $xc]] }
    set x1 [lindex $xs 0]
    set x2 [expr {$multi ? [lindex $xs end] : max([lindex $xs end], $x1 + 1.0)}]
    rect m3 [expr {$x1 - 0.1}] [expr {$yt - 0.1}] [expr {$x2 + 0.1}] [expr {$yt + 0.1}]
    if {$multi} { via 3 $xc $yt h }
    lappend ys $yt
  }
  set ys [lsort -real $ys]
  if {$multi} {
    rect m4 [expr {$xc - 0.1}] [expr {[lindex $ys 0] - 0.3}] [expr {$xc + 0.1}] [expr {[lindex $ys end] + 0.3}]
  }
  # port label, on the column or on the single track
  if {$net in $ports} {
    if {$multi} {
      box [g [expr {$xc - 0.1}]]um [g [lindex $ys end]]um [g [expr {$xc + 0.1}]]um [g [expr {[lindex $ys end] + 0.1}]]um
      label $net c metal4
    } else {
      set yt [lindex $ys 0]
      box [g [expr {$x2 - 0.1}]]um [g [expr {$yt - 0.1}]]um [g [expr {$x2 + 0.1}]]um [g [expr {$yt + 0.1}]]um
      label $net c metal3
    }
    port make
  }
}

foreach net $ports { if {![info exists reach($net)]} { error "port $net is not drawn" } }

# print the track and column order when LAYOUT_DEBUG is set
if {[info exists env(LAYOUT_DEBUG)]} { puts "columns: $colorder"; foreach key [lsort [array names trackorder]] { puts "tracks $key: $trackorder($key)" } }
gds write $out/pc_core.gds
quit -noprompt
