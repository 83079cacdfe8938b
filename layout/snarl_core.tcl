# =============================================================================
# snarl_core.tcl  Magic layout of the Snarl core
# =============================================================================

# -----------------------------------------------------------------------------
# Device sizes, W and L in um
# -----------------------------------------------------------------------------
set size {
  pmos_unit      {0.7   20}
  nmos_unit      {1.82  6.5}
  amp_input      {0.42  4.5}
  amp_switched   {3.5   3}
  amp_limit      {4.9   0.8}
  amp_load       {0.42  11.4}
  hold_switch    {0.42  0.5}
  hold_inverter  {0.42  0.5}
  startup_up     {0.42  4}
  startup_dn     {0.7   1}
  startup_sw     {1     4}
  cs_input       {2.1   1}
  cs_load        {0.7   2}
  copy_n         {0.91  12}
  reset_sw       {0.7   0.5}
  comp_switch    {1     0.5}
  comp_res       {0.35  297}
  hold_res       {0.35  650}
  comp_cap       {31.7  31.7}
  start_cap      {10    10}
}

# -----------------------------------------------------------------------------
# Devices and their nets: MOS drain gate source, resistor ends, MIM top bottom
# -----------------------------------------------------------------------------
set devices {
  M1a    pmos_unit      pfet  {vbn      vbp      m1_1}
  M1b    pmos_unit      pfet  {m1_1     vbp      m1_2}
  M1c    pmos_unit      pfet  {m1_2     vbp      vdd}
  M2a    pmos_unit      pfet  {vx       vbp      m2_1}
  M2b    pmos_unit      pfet  {m2_1     vbp      m2_2}
  M2c    pmos_unit      pfet  {m2_2     vbp      vdd}
  M5a    pmos_unit      pfet  {voutp    vbp      m5_1}
  M5b    pmos_unit      pfet  {m5_1     vbp      m5_2}
  M5c    pmos_unit      pfet  {m5_2     vbp      vdd}
  DP1    pmos_unit      pfet  {vdd      vdd      vdd}
  DP2    pmos_unit      pfet  {vdd      vdd      vdd}
  DP3    pmos_unit      pfet  {vdd      vdd      vdd}
  DP4    pmos_unit      pfet  {vdd      vdd      vdd}
  DP5    pmos_unit      pfet  {vdd      vdd      vdd}
  DP6    pmos_unit      pfet  {vdd      vdd      vdd}
  M3     nmos_unit      nfet  {vbn      vbn      vss}
  M4a    nmos_unit      nfet  {vx       vbn      vr}
  M4b    nmos_unit      nfet  {vx       vbn      vr}
  M6a    nmos_unit      nfet  {voutp    vbn      vint}
  M6b    nmos_unit      nfet  {voutp    vbn      vint}
  DN1    nmos_unit      nfet  {vss      vss      vss}
  DN2    nmos_unit      nfet  {vss      vss      vss}
  Ma     amp_input      nfet  {vbp_amp  vbn      sa}
  Mb     amp_input      nfet  {mirror   vx       sb}
  Mas    amp_switched   nfet  {vbp_amp  vbn      sas}
  Mbs    amp_switched   nfet  {mirror   vx       sbs}
  DA1    amp_switched   nfet  {vss      vss      vss}
  DA2    amp_switched   nfet  {vss      vss      vss}
  Msa    hold_switch    nfet  {sas      run      sa}
  Msb    hold_switch    nfet  {sbs      run      sb}
  Mla    amp_limit      nfet  {sa       vbn      vss}
  Mlb    amp_limit      nfet  {sb       vbn      vss}
  Mc     amp_load       pfet  {vbp_amp  mirror   vdd}
  Md     amp_load       pfet  {mirror   mirror   vdd}
  Mhp    hold_inverter  pfet  {run      hold     vdd}
  Mhn    hold_inverter  nfet  {run      hold     vss}
  Mlk    startup_up     pfet  {start    vbn      vbp}
  Msd1   startup_dn     nfet  {start    vbn      vss}
  Msd2   startup_dn     nfet  {start    vbn      vss}
  Msu    startup_sw     nfet  {comp     start    vss}
  Mcsn   cs_input       nfet  {out      voutp    vss}
  Mcsp0  cs_load        pfet  {out      vbp2     vdd}
  Mcsp1  cs_load        pfet  {out      vbp2     vdd}
  Mcsp2  cs_load        pfet  {out      vbp2     vdd}
  Mcsp3  cs_load        pfet  {out      vbp2     vdd}
  Mcsp4  cs_load        pfet  {out      vbp2     vdd}
  Mcsp5  cs_load        pfet  {out      vbp2     vdd}
  Mcsp6  cs_load        pfet  {out      vbp2     vdd}
  Mcsp7  cs_load        pfet  {out      vbp2     vdd}
  Mcsp8  cs_load        pfet  {out      vbp2     vdd}
  Mcsp9  cs_load        pfet  {out      vbp2     vdd}
  Mcsp10 cs_load        pfet  {out      vbp2     vdd}
  Mcsp11 cs_load        pfet  {out      vbp2     vdd}
  Mcsp12 cs_load        pfet  {out      vbp2     vdd}
  Mcsp13 cs_load        pfet  {out      vbp2     vdd}
  Mcsp14 cs_load        pfet  {out      vbp2     vdd}
  Mcsp15 cs_load        pfet  {out      vbp2     vdd}
  Mcsp16 cs_load        pfet  {out      vbp2     vdd}
  Mcsp17 cs_load        pfet  {out      vbp2     vdd}
  Mcsp18 cs_load        pfet  {out      vbp2     vdd}
  Mcsp19 cs_load        pfet  {out      vbp2     vdd}
  Mbp    cs_load        pfet  {vbp2     vbp2     vdd}
  Mbn    copy_n         nfet  {vbp2     vbn      vss}
  Mrst   reset_sw       nfet  {vint     rst      vss}
  Rc1    comp_res       res   {vbp      comp1}
  Rc2    comp_res       res   {comp2    comp1}
  Rc3    comp_res       res   {comp5    comp2}
  Rc4    comp_res       res   {comp3    comp5}
  Rh1    hold_res       res   {comp3    comp4}
  Rh2    hold_res       res   {comp6    comp4}
  Rh3    hold_res       res   {comp     comp6}
  Msh    comp_switch    nfet  {comp3    run      comp}
  Cc1    comp_cap       cap   {comp     vdd}
  Cc2    comp_cap       cap   {comp     vdd}
  Cc3    comp_cap       cap   {comp     vdd}
  Cs     start_cap      cap   {start    vdd}
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The compensation MIMs form a row on top and drop their stubs through the
# first band. Each band below is two rows facing one channel, the upper row
# facing down and the lower row up; rows run left to right, "|" opens a group,
# and a row is aligned to the left or right edge of the widest row.
#
# The thirds of M1 (A), M5 (B) and M2 (C) form the rows ABC, CAB and BCA, a
# Latin square that puts each device's centroid on the array's centre. The
# drain thirds face the NMOS row across the second channel, with M3 between
# the units of M4 and M6 outside them, so vx and voutp stay within one
# channel. The amplifier sits under its mirror load at the right edge, its
# inputs mirrored about the group's centre (Mbs Mb Ma Mas) between dummies.
set top_caps {Cc1 Cc2 Cc3}

set bands {
  {left  {DP5 M5c M2c M1c DP6 | Mbp Mcsp0 Mcsp1 Mcsp2 Mcsp3 Mcsp4 Mcsp5 Mcsp6 Mcsp15 Mcsp16 Mcsp17 | Mhp}
   left  {DP3 M2b M1b M5b DP4 | Mcsp7 Mcsp8 Mcsp9 Mcsp10 Mcsp11 Mcsp12 Mcsp13 Mcsp14 Mcsp18 Mcsp19 | Mlk}}
  {right {DP1 M1a M5a M2a DP2 | Md Mc}
   right {Mla Mlb | Mhn Msa Msb | Mcsn | DN1 M6a M4a M3 M4b M6b DN2
          | DA1 Mbs Mb Ma Mas DA2}}
  {left  {Mbn | Mrst | Msd1 Msd2 Msu | Msh | Rh1 Rh2 Rh3}
   left  {Rc1 Rc2 Rc3 Rc4 | Cs}}
}

set sensitive {vx mirror vbp_amp voutp}

set ports {vdd vss vbp vbp_amp vr vint rst out vbp2 vbn voutp hold}
set probes {vx}

# -----------------------------------------------------------------------------
# Folding, um
# -----------------------------------------------------------------------------
# A wider MOS is drawn as equal parallel fingers and a longer resistor as
# equal series pieces; LVS merges both back into the schematic's device.
set finger_max      4.0
set res_piece_max   110.0

# -----------------------------------------------------------------------------
# Spacing, um
# -----------------------------------------------------------------------------
set unit_gap        0.6
set group_gap       2.0
set band_gap        2.0
set ring_width      0.6
set ring_margin     0.6
set track_pitch     0.8
set track_width     0.4
set link_pitch      1.0
set cap_gap         2.0
set cap_row_gap     1.0
set cap_inset       0.8
set channel_gap     1.2
set res_pitch       2.2
set res_inset       0.8

# -----------------------------------------------------------------------------
# Geometry of the kit generators' devices, um
# -----------------------------------------------------------------------------
# These offsets follow from the sky130 generators' rules and do not change
# with W or L. A single-finger MOS has its diffusion centred off the cell
# origin, towards the side away from its gate contact.
set diff_overhang   0.29
set contact_offset  0.145
set diff_offset(pfet) 0.18
set diff_offset(nfet) 0.155
set gate_via(pfet)  0.365
set gate_via(nfet)  0.32
set pad             0.16
set cap_margin      0.93
set cap_top_x       -0.73
set cap_bottom_x    0.67
set res_head        1.0
set res_end         2.1
set res_via_outer   1.6
set res_via_inner   0.5

# -----------------------------------------------------------------------------
# Drawing helpers, coordinates in um
# -----------------------------------------------------------------------------
proc grid {value} {
  return [expr {int(round($value * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
  box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
             [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
  paint $layer
}

proc square {layer x y half} {
  rect $layer [expr {$x - $half}] [expr {$y - $half}] \
              [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
  square metal1 $x $y 0.16
  square metal2 $x $y 0.16
  square via1 $x $y 0.13
}

proc via2 {x y} {
  square metal2 $x $y 0.19
  square metal3 $x $y 0.19
  square via2 $x $y 0.14
}

proc via3 {x y} {
  square metal3 $x $y 0.19
  square metal4 $x $y 0.17
  square via3 $x $y 0.16
}

proc device {name} {
  global devices size
  foreach {device key kind nets} $devices {
    if {$device eq $name} {
      lassign [dict get $size $key] width length
      return [list $key $kind $nets $width $length]
    }
  }
  error "no device $name"
}

array set cellnames {}
proc place {id kind width length x y {orient 0}} {
  global cellnames
  set params [list w $width l $length guard 0]
  switch $kind {
    nfet {lappend params nf 1 topc 1 botc 0}
    pfet {lappend params nf 1 topc 0 botc 1}
  }
  set generator [dict get {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8
                           res sky130_fd_pr__res_high_po_0p35
                           cap sky130_fd_pr__cap_mim_m3_1} $kind]
  if {![info exists cellnames($generator,$params)]} {
    set cellnames($generator,$params) \
        [magic::gencell_makecell sky130::$generator {*}$params]
  }
  box values [grid $x] [grid $y] [grid $x] [grid $y]
  if {$orient eq "0"} {
    getcell $cellnames($generator,$params) child 0 0
  } else {
    getcell $cellnames($generator,$params) $orient child 0 0
  }
  identify $id
}

# A terminal is a stub that leaves a device towards a channel: its net, the
# channel group, its layer (metal2 or metal4), its x and the y where it starts.
set terminals {}
proc terminal {net group layer x y} {
  global terminals
  lappend terminals [list $net $group $layer $x $y]
}

# Blockages keep the metal4 links off the capacitors' top plates.
set blockages {}

proc groups {row} {
  set result {}
  set group {}
  foreach name $row {
    if {$name eq "|"} {
      lappend result $group
      set group {}
    } else {
      lappend group $name
    }
  }
  lappend result $group
  return $result
}

# -----------------------------------------------------------------------------
# Row elements
# -----------------------------------------------------------------------------
# A MOS element is one finger, a cap element one MIM, and a chain element all
# the resistors of a group, folded into series pieces that run as a serpentine.
# An element is a list of kind, name, width, length and nets; a chain holds
# its pieces in place of the width. A MIM keeps cap_gap to its neighbours,
# because its plate must clear any unrelated metal3 by 1.34 um (capm.11).
proc fingers {width} {
  global finger_max
  return [expr {max(1, int(ceil($width / $finger_max - 1e-9)))}]
}

proc pieces {length} {
  global res_piece_max
  return [expr {max(1, int(ceil($length / $res_piece_max - 1e-9)))}]
}

proc elements {group} {
  set result {}
  set chain {}
  foreach name $group {
    lassign [device $name] key kind nets width length
    switch $kind {
      res {lappend chain $name}
      cap {lappend result [list cap $name $width $length $nets]}
      default {
        set count [fingers $width]
        set finger [expr {round(double($width) / $count * 200.0) / 200.0}]
        for {set index 1} {$index <= $count} {incr index} {
          set id [expr {$count > 1 ? "${name}_$index" : $name}]
          lappend result [list $kind $id $finger $length $nets]
        }
      }
    }
  }
  if {[llength $chain]} {
    lappend result [list chain $chain [chain_pieces $chain] 0 [chain_nets $chain]]
  }
  return $result
}

# pieces of a chain: resistor, piece length, entry and exit nets
proc chain_pieces {chain} {
  set nets [chain_nets $chain]
  set result {}
  foreach name $chain {
    lassign [device $name] key kind ends width length
    set count [pieces $length]
    set piece [expr {$length / $count}]
    for {set index 1} {$index <= $count} {incr index} {
      lappend result [list $name $piece]
    }
  }
  return $result
}

# nets along a chain, from its free end through every junction to the other
proc chain_nets {chain} {
  set ends [lindex [device [lindex $chain 0]] 2]
  if {[llength $chain] > 1} {
    set next [lindex [device [lindex $chain 1]] 2]
    set ends [expr {[lindex $ends 0] in $next ? [lreverse $ends] : $ends}]
  }
  set result $ends
  foreach name [lrange $chain 1 end] {
    set pair [lindex [device $name] 2]
    set last [lindex $result end]
    if {$last ni $pair} {error "resistor $name does not continue its chain"}
    lappend result [lindex $pair [expr {[lindex $pair 0] eq $last ? 1 : 0}]]
  }
  return $result
}

proc element_width {element} {
  global diff_overhang cap_margin cap_gap unit_gap res_end
  lassign $element kind name width length
  switch $kind {
    cap {return [expr {$width + 2 * $cap_margin + $cap_gap - $unit_gap}]}
    chain {
      set longest 0
      foreach piece $width {set longest [expr {max($longest, [lindex $piece 1])}]}
      return [expr {$longest + 2 * $res_end}]
    }
    default {return [expr {$length + 2 * $diff_overhang}]}
  }
}

proc row_kind {row} {
  set kind ""
  foreach group [groups $row] {
    foreach element [elements $group] {
      set this [lindex $element 0]
      if {$this in {nfet pfet}} {
        if {$kind ne "" && $kind ne $this} {error "row mixes nfet and pfet: $row"}
        set kind $this
      }
    }
  }
  return $kind
}

proc row_width {row} {
  global unit_gap group_gap ring_width ring_margin
  set width 0
  foreach group [groups $row] {
    foreach element [elements $group] {
      set width [expr {$width + [element_width $element] + $unit_gap}]
    }
    set width [expr {$width - $unit_gap + $group_gap}]
  }
  return [expr {$width - $group_gap + 2 * ($ring_width + $ring_margin)}]
}

# distance from the row's channel face to its far edge
proc row_depth {row} {
  global ring_width ring_margin pad gate_via cap_inset res_inset res_pitch
  set kind [row_kind $row]
  set inset [expr {$kind eq "" ? 0.0 : $ring_width + $ring_margin}]
  set depth 0.0
  foreach group [groups $row] {
    foreach element [elements $group] {
      lassign $element this name width length
      switch $this {
        cap {
          set reach [expr {($kind eq "" ? $cap_inset : $inset) + $length + 0.4}]
        }
        chain {
          set reach [expr {$inset + $res_inset + ([llength $width] - 1) * $res_pitch + 0.7}]
        }
        default {
          set reach [expr {$inset + $pad + $gate_via($this) + $width}]
        }
      }
      set depth [expr {max($depth, $reach)}]
    }
  }
  if {$kind ne ""} {set depth [expr {$depth + $ring_margin + $ring_width}]}
  return $depth
}

# nets that leave a row towards its channel
proc row_nets {row} {
  set kind [row_kind $row]
  set nets [expr {$kind eq "pfet" ? "vdd" : ($kind eq "nfet" ? "vss" : "")}]
  foreach group [groups $row] {
    foreach element [elements $group] {
      lassign $element this name width length elementnets
      if {$this eq "chain"} {
        set elementnets [list [lindex $elementnets 0] [lindex $elementnets end]]
      }
      foreach net $elementnets {
        if {$net ni $nets} {lappend nets $net}
      }
    }
  }
  return $nets
}

proc ring {kind x0 y0 x1 y1} {
  global ring_width
  set w $ring_width
  set sides [list [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
                  [list $x0 [expr {$y1 - $w}] $x1 $y1] \
                  [list $x0 $y0 [expr {$x0 + $w}] $y1] \
                  [list [expr {$x1 - $w}] $y0 $x1 $y1]]
  set tap [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
  set cut [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
  foreach side $sides {
    rect $tap {*}$side
    rect locali {*}$side
    rect metal1 {*}$side
  }
  set inset [expr {$w / 2.0 - 0.085}]
  foreach side $sides {
    lassign $side left bottom right top
    set inner [list [expr {$left + $inset}] [expr {$bottom + $inset}] \
                    [expr {$right - $inset}] [expr {$top - $inset}]]
    rect $cut {*}$inner
    rect viali {*}$inner
  }
}

# -----------------------------------------------------------------------------
# Row drawing
# -----------------------------------------------------------------------------
# facing is +1 for a row below its channel and -1 for a row above it; face is
# the row's edge towards the channel. MOS sources are on the left of each
# finger and drains on the right, and every terminal leaves through a via and
# a metal2 stub; the MIMs leave through metal4.
proc draw_mos {element group facing y_edge cx} {
  global contact_offset diff_offset gate_via pad
  lassign $element kind id width length nets
  lassign $nets drain gate source
  set cy [expr {$y_edge - $facing * $width / 2.0 + $facing * $diff_offset($kind)}]
  set native [expr {$kind eq "nfet" ? 1 : -1}]
  place $id $kind $width $length $cx $cy [expr {$facing == $native ? 0 : "v"}]

  # source and drain, stubs stepped outwards to clear the gate pad
  set y_via [expr {$y_edge - $facing * $pad}]
  set y_pad [expr {$y_edge - $facing * 2 * $pad}]
  foreach {side net} [list -1 $source 1 $drain] {
    set xt [expr {$cx + $side * ($length / 2.0 + $contact_offset)}]
    via1 $xt $y_via
    rect metal2 [expr {$xt - $pad + min($side, 0) * 0.1}] $y_pad \
                [expr {$xt + $pad + max($side, 0) * 0.1}] $y_edge
    terminal $net $group metal2 [expr {$xt + 0.1 * $side}] $y_edge
  }

  # gate
  set y_gate [expr {$y_edge + $facing * $gate_via($kind)}]
  via1 $cx $y_gate
  terminal $gate $group metal2 $cx [expr {$y_gate + $facing * $pad}]
}

proc draw_cap {element group facing top cx} {
  global cap_top_x cap_bottom_x blockages
  lassign $element kind id width length nets
  lassign $nets top_net bottom_net
  set cy [expr {$top - $facing * ($length / 2.0 + 0.2)}]
  place $id cap $width $length $cx $cy
  terminal $top_net $group metal4 [expr {$cx + $cap_top_x}] \
           [expr {$cy + $facing * ($length / 2.0 - 0.5)}]
  terminal $bottom_net $group metal4 [expr {$cx + $width / 2.0 + $cap_bottom_x}] \
           [expr {$cy + $facing * $length / 2.0}]
  lappend blockages [list [expr {$cx - $width / 2.0 - 1.0}] [expr {$cy - $length / 2.0 - 0.2}] \
                          [expr {$cx + $width / 2.0 + 1.0}] [expr {$cy + $length / 2.0 + 0.2}]]
}

# The pieces run alternately left to right and back, joined at their heads
# by metal1; only the chain's two free ends get terminals.
proc draw_chain {element group facing y_first x_left} {
  global res_pitch res_head res_end res_via_outer res_via_inner
  lassign $element kind names pieces length nets
  set count [llength $pieces]
  set index 0
  set previous {}
  foreach piece $pieces {
    lassign $piece name piece_length
    set y [expr {$y_first - $facing * $index * $res_pitch}]
    set cx [expr {$x_left + $res_end + $piece_length / 2.0}]
    place "${name}_[expr {$index + 1}]" res 0.35 $piece_length $cx $y 90
    set left [expr {$cx - $piece_length / 2.0 - $res_head}]
    set right [expr {$cx + $piece_length / 2.0 + $res_head}]
    set entry [expr {$index % 2 ? $right : $left}]
    set exit [expr {$index % 2 ? $left : $right}]

    # head joined to the previous piece's exit
    if {[llength $previous]} {
      lassign $previous x_previous y_previous
      set x_join [expr {$index % 2 ? max($entry, $x_previous) : min($entry, $x_previous)}]
      rect metal1 [expr {$x_join - 0.15}] $y_previous [expr {$x_join + 0.15}] $y
      rect metal1 $x_previous [expr {$y_previous - 0.15}] $x_join [expr {$y_previous + 0.15}]
      rect metal1 $entry [expr {$y - 0.15}] $x_join [expr {$y + 0.15}]
    }

    # free ends, the far one stepped inwards so that its stub passes the near one
    if {$index == 0} {
      set xt [expr {$entry - $res_via_outer + $res_head}]
      via1 $xt $y
      terminal [lindex $nets 0] $group metal2 $xt $y
    }
    if {$index == $count - 1} {
      set step [expr {$res_via_inner - $res_head}]
      set xt [expr {$index % 2 ? $exit - $step : $exit + $step}]
      via1 $xt $y
      terminal [lindex $nets end] $group metal2 $xt $y
    }
    set previous [list $exit $y]
    incr index
  }
}

proc draw_row {row group facing face x0} {
  global unit_gap group_gap ring_width ring_margin pad gate_via cap_inset res_inset
  set kind [row_kind $row]
  set inset [expr {$kind eq "" ? 0.0 : $ring_width + $ring_margin}]
  set x [expr {$x0 + $ring_width + $ring_margin}]
  foreach group_names [groups $row] {
    foreach element [elements $group_names] {
      set width [element_width $element]
      set this [lindex $element 0]
      switch $this {
        cap {
          set top [expr {$face - $facing * ($kind eq "" ? $cap_inset : $inset)}]
          draw_cap $element $group $facing $top \
                   [expr {$x + $width / 2.0}]
        }
        chain {
          draw_chain $element $group $facing \
                     [expr {$face - $facing * ($inset + $res_inset)}] $x
        }
        default {
          set y_edge [expr {$face - $facing * ($inset + $pad + $gate_via($this))}]
          draw_mos $element $group $facing $y_edge \
                   [expr {$x + $width / 2.0}]
        }
      }
      set x [expr {$x + $width + $unit_gap}]
    }
    set x [expr {$x - $unit_gap + $group_gap}]
  }

  # well ring, tied through its corner towards the channel
  set far [expr {$face - $facing * [row_depth $row]}]
  if {$kind ne ""} {
    set x1 [expr {$x0 + [row_width $row]}]
    set y0 [expr {min($face, $far)}]
    set y1 [expr {max($face, $far)}]
    if {$kind eq "pfet"} {
      ring n $x0 $y0 $x1 $y1
      rect nwell [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    } else {
      ring p $x0 $y0 $x1 $y1
    }
    set corner_x [expr {$x0 + $ring_width / 2.0}]
    set corner_y [expr {$face - $facing * $ring_width / 2.0}]
    via1 $corner_x $corner_y
    terminal [expr {$kind eq "pfet" ? "vdd" : "vss"}] $group metal2 $corner_x $corner_y
  }
  return $far
}

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
drc off
load snarl_core

# stack width and each row's left edge
set stack_width [row_width $top_caps]
foreach band $bands {
  foreach {align row} $band {
    set stack_width [expr {max($stack_width, [row_width $row])}]
  }
}
proc row_left {align row} {
  global stack_width
  return [expr {$align eq "right" ? $stack_width - [row_width $row] : 0.0}]
}

# compensation MIMs on top, facing down into the first channel
set cap_face [expr {-[row_depth $top_caps]}]
draw_row $top_caps 0,upper -1 $cap_face 0.0
set y_top [expr {$cap_face - $cap_row_gap}]

# bands, each an upper row, its channel and a lower row
# The high-impedance nets take the tracks nearest their own rows, because
# their wiring capacitance sets the loop crossover and the comparator delay.
set band_index 0
foreach band $bands {
  lassign $band upper_align upper lower_align lower
  set upper_nets [row_nets $upper]
  if {$band_index == 0} {
    foreach net [row_nets $top_caps] {
      if {$net ni $upper_nets} {lappend upper_nets $net}
    }
  }
  set lower_nets [row_nets $lower]
  set first [lmap net $sensitive {expr {$net in $upper_nets ? $net : [continue]}}]
  set rest [lmap net [lsort $upper_nets] {expr {$net in $sensitive ? [continue] : $net}}]
  set order(upper) [concat $first $rest]
  set first [lmap net $sensitive {expr {$net in $lower_nets ? $net : [continue]}}]
  set rest [lmap net [lsort $lower_nets] {expr {$net in $sensitive ? [continue] : $net}}]
  set order(lower) [concat $rest [lreverse $first]]

  set face [expr {$y_top - [row_depth $upper]}]
  draw_row $upper $band_index,upper -1 $face [row_left $upper_align $upper]

  set y [expr {$face - $channel_gap}]
  foreach side {upper lower} {
    foreach net $order($side) {
      set track($band_index,$side,$net) $y
      set y [expr {$y - $track_pitch}]
    }
  }

  set face [expr {$y + $track_pitch - $channel_gap}]
  set far [draw_row $lower $band_index,lower 1 $face [row_left $lower_align $lower]]
  set y_top [expr {$far - $band_gap}]
  incr band_index
}

# -----------------------------------------------------------------------------
# Wiring
# -----------------------------------------------------------------------------
# metal2 stubs meet their tracks through via2, metal4 stubs through via3
set verticals {}
foreach item $terminals {
  lassign $item net group layer x y0
  set y1 $track($group,$net)
  if {$layer eq "metal2"} {
    rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    via2 $x $y1
  } else {
    rect metal4 [expr {$x - 0.24}] $y0 [expr {$x + 0.24}] $y1
    via3 $x $y1
    lappend verticals [list $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
  }
  lappend track_x($group,$net) $x
}

# metal4 links join the tracks of a net in more than one channel group,
# placed near the middle of its terminals and clear of stubs and MIMs
set nets_by_track {}
foreach key [array names track] {
  lassign [split $key ,] band side net
  dict lappend nets_by_track $net "$band,$side"
}
foreach net [lsort [dict keys $nets_by_track]] {
  set keys [dict get $nets_by_track $net]
  if {[llength $keys] < 2} continue
  set ys [lmap key $keys {set track($key,$net)}]
  set y0 [tcl::mathfunc::min {*}$ys]
  set y1 [tcl::mathfunc::max {*}$ys]
  set xs [lsort -real [lmap item $terminals {
    expr {[lindex $item 0] eq $net ? [lindex $item 3] : [continue]}}]]
  set preferred [lindex $xs [expr {[llength $xs] / 2}]]
  for {set step 0} {$step < 1000} {incr step} {
    set x [expr {$preferred + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $link_pitch}]
    if {$x < $ring_width || $x > $stack_width - $ring_width} continue
    set clear 1
    foreach vertical $verticals {
      lassign $vertical vx vy0 vy1
      if {abs($vx - $x) < $link_pitch && $vy0 <= $y1 + 0.5 && $vy1 >= $y0 - 0.5} {
        set clear 0
        break
      }
    }
    foreach blockage $blockages {
      lassign $blockage bx0 by0 bx1 by1
      if {$x > $bx0 - $link_pitch && $x < $bx1 + $link_pitch && $by0 <= $y1 && $by1 >= $y0} {
        set clear 0
        break
      }
    }
    if {$clear} break
  }
  if {!$clear} {error "no room for the link of $net"}
  rect metal4 [expr {$x - 0.24}] $y0 [expr {$x + 0.24}] $y1
  lappend verticals [list $x $y0 $y1]
  foreach key $keys {
    via3 $x $track($key,$net)
    lappend track_x($key,$net) $x
  }
}

# tracks
foreach key [array names track_x] {
  set xs $track_x($key)
  set y $track($key)
  rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $track_width / 2.0}] \
              [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $track_width / 2.0}]
}

# port and probe labels on the leftmost end of the topmost track of the net
set index 1
foreach net [concat $ports $probes] {
  set best {}
  foreach key [array names track_x *,$net] {
    if {![llength $best] || $track($key) > $track($best)} {set best $key}
  }
  if {![llength $best]} {error "no track for port $net"}
  set x [expr {[tcl::mathfunc::min {*}$track_x($best)] - 0.1}]
  set y $track($best)
  box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
             [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
  label $net c metal3
  if {$net in $ports} {
    port make $index
    incr index
  }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
select top cell
puts "snarl_core bounding box (um): [lmap v [select bbox] {expr {$v / 200.0}}]"
file mkdir build/layout
gds write build/layout/snarl_core.gds
quit -noprompt
