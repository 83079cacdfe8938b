# =============================================================================
# snarl_core.tcl  Magic layout of the Snarl core
# =============================================================================

# -----------------------------------------------------------------------------
# Device sizes, W and L in um
# -----------------------------------------------------------------------------
set size {
  pmos_unit   {1     20}
  nmos_unit   {2     4}
  amp_input   {2.5   3}
  amp_limit   {12    3}
  amp_load    {0.42  8}
  startup_up  {0.42  4}
  startup_dn  {2     4}
  startup_sw  {1     4}
  cs_input    {1.5   1}
  cs_load     {1     2}
  copy_n      {2     20}
  reset_sw    {1     0.5}
  comp_res    {0.35  175}
  comp_cap    {40    40}
  start_cap   {10    10}
  trim_cap    {2     2}
}

# -----------------------------------------------------------------------------
# Devices and their nets: MOS drain gate source, resistor ends, MIM top bottom
# -----------------------------------------------------------------------------
set devices {
  M1a    pmos_unit   pfet  {vbn      vbp      m1_1}
  M1b    pmos_unit   pfet  {m1_1     vbp      m1_2}
  M1c    pmos_unit   pfet  {m1_2     vbp      vdd}
  M2a    pmos_unit   pfet  {vx       vbp      m2_1}
  M2b    pmos_unit   pfet  {m2_1     vbp      m2_2}
  M2c    pmos_unit   pfet  {m2_2     vbp      vdd}
  M5a    pmos_unit   pfet  {voutp    vbp      m5_1}
  M5b    pmos_unit   pfet  {m5_1     vbp      m5_2}
  M5c    pmos_unit   pfet  {m5_2     vbp      vdd}
  DP1    pmos_unit   pfet  {vdd      vdd      vdd}
  DP2    pmos_unit   pfet  {vdd      vdd      vdd}
  M3     nmos_unit   nfet  {vbn      vbn      vss}
  M4a    nmos_unit   nfet  {vx       vbn      vr}
  M4b    nmos_unit   nfet  {vx       vbn      vr}
  M6a    nmos_unit   nfet  {voutp    vbn      vint}
  M6b    nmos_unit   nfet  {voutp    vbn      vint}
  DN1    nmos_unit   nfet  {vss      vss      vss}
  DN2    nmos_unit   nfet  {vss      vss      vss}
  Ma     amp_input   nfet  {vbp_amp  vbn      sa}
  Mb     amp_input   nfet  {mirror   vx       sb}
  DA1    amp_input   nfet  {vss      vss      vss}
  DA2    amp_input   nfet  {vss      vss      vss}
  Mla    amp_limit   nfet  {sa       vbn      vss}
  Mlb    amp_limit   nfet  {sb       vbn      vss}
  Mc     amp_load    pfet  {vbp_amp  mirror   vdd}
  Md     amp_load    pfet  {mirror   mirror   vdd}
  Mlk    startup_up  pfet  {start    vbn      vbp}
  Msd1   startup_dn  nfet  {start    vbn      vss}
  Msd2   startup_dn  nfet  {start    vbn      vss}
  Msu    startup_sw  nfet  {comp     start    vss}
  Mcsn   cs_input    nfet  {out      voutp    vss}
  Mcsp0  cs_load     pfet  {out      vbp2     vdd}
  Mcsp1  cs_load     pfet  {out      vbp2     vdd}
  Mcsp2  cs_load     pfet  {out      vbp2     vdd}
  Mcsp3  cs_load     pfet  {out      vbp2     vdd}
  Mcsp4  cs_load     pfet  {out      vbp2     vdd}
  Mcsp5  cs_load     pfet  {out      vbp2     vdd}
  Mcsp6  cs_load     pfet  {out      vbp2     vdd}
  Mcsp7  cs_load     pfet  {out      vbp2     vdd}
  Mcsp8  cs_load     pfet  {out      vbp2     vdd}
  Mcsp9  cs_load     pfet  {out      vbp2     vdd}
  Mbp    cs_load     pfet  {vbp2     vbp2     vdd}
  Mbn    copy_n      nfet  {vbp2     vbn      vss}
  Mrst   reset_sw    nfet  {vint     rst      vss}
  Rc1    comp_res    res   {vbp      comp1}
  Rc2    comp_res    res   {comp2    comp1}
  Rc3    comp_res    res   {comp     comp2}
  Cc1    comp_cap    cap   {comp     vdd}
  Cc2    comp_cap    cap   {comp     vdd}
  Cc3    comp_cap    cap   {comp     vdd}
  Cs     start_cap   cap   {start    vdd}
  C0     trim_cap    cap   {voutp    vss}
}

# -----------------------------------------------------------------------------
# Floorplan: rows left to right, "|" opens a new group
# -----------------------------------------------------------------------------
# Both matched rows are common-centroid. The thirds of M1, M2 and M5 follow
# the pattern ABC CAB BCA, which puts each device's centroid on the row's
# centre, and M3 sits between the units of M4, with
# M6 outside them. M4 sits inside because vx sets the loop crossover, and its
# track is shortest with both drains near the amplifier input.
set prow {Mbp Mcsp0 Mcsp1 Mcsp2 Mcsp3 Mcsp4 Mcsp5 Mcsp6 Mcsp7 Mcsp8 Mcsp9 | Mlk
          | Md Mc | DP1 M1a M2a M5a M5b M1b M2b M2c M5c M1c DP2}
set nrow {Mbn | Mrst | Msd1 Msd2 Msu | Mla Mlb | DA1 Ma Mb DA2
          | DN1 M6a M4a M3 M4b M6b DN2 | Mcsn}
set caps {C0 Cs Cc1 Cc2 Cc3}
set resistors {Rc1 Rc2 Rc3}

set sensitive {vx mirror vbp_amp voutp}

set ports {vdd vss vbp vbp_amp vr vint rst out vbp2 vbn voutp}
set probes {vx}

# -----------------------------------------------------------------------------
# Spacing, um
# -----------------------------------------------------------------------------
set unit_gap      0.6
set group_gap     2.0
set ring_width    0.6
set ring_margin   0.6
set track_pitch   0.8
set track_width   0.4
set link_pitch    1.0
set cap_gap       2.0
set res_pitch     3.0
set res_stagger   3.0
set channel_gap   1.2
set cap_clearance 1.8

# -----------------------------------------------------------------------------
# Geometry of the kit generators' devices, um
# -----------------------------------------------------------------------------
# These offsets follow from the sky130 generators' rules and do not change
# with W or L. A single-finger MOS has its diffusion centred off the cell
# origin, towards the side away from its gate contact.
set diff_overhang  0.29
set contact_offset 0.145
set pfet_offset    0.18
set nfet_offset    -0.155
set gate_via(pfet) 0.365
set gate_via(nfet) 0.32
set pad            0.16
set cap_margin     0.93
set cap_top_x      -0.73
set cap_bottom_x   0.67
set res_head       1.0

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

array set cellnames {}
proc place {name x y {orient 0}} {
  global cellnames
  lassign [device $name] key kind nets width length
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
  if {$orient == 0} {
    getcell $cellnames($generator,$params) child 0 0
  } else {
    getcell $cellnames($generator,$params) $orient child 0 0
  }
  identify $name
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

# A terminal is a stub that leaves the device towards a channel: its net, the
# channel, its layer (metal2 or metal4), its x and the y where it starts.
set terminals {}
proc terminal {net channel layer x y} {
  global terminals
  lappend terminals [list $net $channel $layer $x $y]
}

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

proc row_nets {row} {
  set nets {}
  foreach name $row {
    if {$name ne "|"} {
      foreach net [lindex [device $name] 2] {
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
# Channel nets
# -----------------------------------------------------------------------------
# Each channel holds one metal3 track per net. The PMOS row drops its stubs
# into the upper channel and the NMOS row and capacitors rise into the lower
# one, so no two stubs ever share a column. Nets in more than one channel are
# joined by metal4 links.
set channel_nets(p) [concat vdd [row_nets $prow]]
set channel_nets(n) [concat vss [row_nets $nrow] [row_nets $caps]]
set channel_nets(r) [row_nets $resistors]
foreach channel {p n r} {
  set channel_nets($channel) [lsort -unique $channel_nets($channel)]
}
set link_nets {}
foreach net [lsort -unique [concat $channel_nets(p) $channel_nets(n) $channel_nets(r)]] {
  set count 0
  foreach channel {p n r} {
    if {$net in $channel_nets($channel)} {incr count}
  }
  if {$count > 1} {lappend link_nets $net}
}

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
drc off
load snarl_core

# One MOS row. The diffusion edges that face the channel line up on y_edge,
# and every source, drain and gate leaves through a via and a metal2 stub.
# Sources are on the left of each device, drains on the right.
proc mos_row {row channel y_edge} {
  global x_row unit_gap group_gap diff_overhang contact_offset
  global pfet_offset nfet_offset gate_via pad
  set facing [expr {$channel eq "p" ? -1 : 1}]
  set x $x_row
  set far $y_edge
  foreach group [groups $row] {
    foreach name $group {
      lassign [device $name] key kind nets width length
      lassign $nets drain gate source
      set cx [expr {$x + $length / 2.0 + $diff_overhang}]
      if {$kind eq "pfet"} {
        set cy [expr {$y_edge + $width / 2.0 - $pfet_offset}]
      } else {
        set cy [expr {$y_edge - $width / 2.0 - $nfet_offset}]
      }
      place $name $cx $cy
      set far [expr {$facing > 0 ? min($far, $y_edge - $width) : max($far, $y_edge + $width)}]

      # source and drain, stubs stepped outwards to clear the gate pad
      set y_via [expr {$y_edge - $facing * $pad}]
      set y_pad [expr {$y_edge - $facing * 2 * $pad}]
      foreach {side net} [list -1 $source 1 $drain] {
        set xt [expr {$cx + $side * ($length / 2.0 + $contact_offset)}]
        via1 $xt $y_via
        rect metal2 [expr {$xt - $pad + min($side, 0) * 0.1}] $y_pad \
                    [expr {$xt + $pad + max($side, 0) * 0.1}] $y_edge
        terminal $net $channel metal2 [expr {$xt + 0.1 * $side}] $y_edge
      }

      # gate
      set y_gate [expr {$y_edge + $facing * $gate_via($kind)}]
      via1 $cx $y_gate
      terminal $gate $channel metal2 $cx [expr {$y_gate + $facing * $pad}]
      set x [expr {$cx + $length / 2.0 + $diff_overhang + $unit_gap}]
    }
    set x [expr {$x - $unit_gap + $group_gap}]
  }
  return [list [expr {$x - $group_gap}] $far]
}

# PMOS row, diffusion bottoms on y = 0, gate contacts below
set x_row [expr {$ring_width + $ring_margin}]
lassign [mos_row $prow p 0.0] p_end p_top
set p_right [expr {$p_end + $ring_margin + $ring_width}]

# well ring and n-well of the PMOS row
set p_ring_bottom [expr {-$gate_via(pfet) - $pad - $ring_margin - $ring_width}]
set p_ring_top [expr {$p_top + $ring_margin + $ring_width}]
ring n 0.0 $p_ring_bottom $p_right $p_ring_top
rect nwell -0.2 [expr {$p_ring_bottom - 0.2}] [expr {$p_right + 0.2}] [expr {$p_ring_top + 0.2}]
set corner_x [expr {$ring_width / 2.0}]
set corner_y [expr {$p_ring_bottom + $ring_width / 2.0}]
via1 $corner_x $corner_y
terminal vdd p metal2 $corner_x $corner_y

# channel tracks, upper then lower
# The high-impedance nets take the tracks nearest their own row, because
# their wiring capacitance sets the loop crossover and the comparator delay.
set order(p) {}
set order(n) {}
foreach channel {p n} {
  set first [lmap net $sensitive {expr {$net in $channel_nets($channel) ? $net : [continue]}}]
  set rest [lmap net $channel_nets($channel) {expr {$net in $sensitive ? [continue] : $net}}]
  set order($channel) [expr {$channel eq "p" ? [concat $first $rest] \
                                              : [concat $rest [lreverse $first]]}]
}
set y [expr {$p_ring_bottom - 0.2 - $channel_gap}]
foreach channel {p n} {
  foreach net $order($channel) {
    set track($channel,$net) $y
    set y [expr {$y - $track_pitch}]
  }
}

# NMOS row below the channel, diffusion tops aligned, gate contacts above
set n_ring_top [expr {$y + $track_pitch - $channel_gap}]
set n_diff_top [expr {$n_ring_top - $ring_width - $ring_margin - $gate_via(nfet) - $pad}]
lassign [mos_row $nrow n $n_diff_top] n_end n_bottom
set n_right [expr {$n_end + $ring_margin + $ring_width}]

# substrate ring of the NMOS row
set n_ring_bottom [expr {$n_bottom - $ring_margin - $ring_width}]
ring p 0.0 $n_ring_bottom $n_right $n_ring_top
set corner_y [expr {$n_ring_top - $ring_width / 2.0}]
via1 $corner_x $corner_y
terminal vss n metal2 $corner_x $corner_y

# capacitors right of the NMOS row, plates top-aligned with its ring
set x [expr {$n_right + $cap_gap}]
set cap_bottom $n_ring_bottom
foreach name $caps {
  lassign [device $name] key kind nets width length
  lassign $nets top bottom
  set cx [expr {$x + $width / 2.0 + $cap_margin}]
  set cy [expr {$n_ring_top - $length / 2.0 - 0.2}]
  place $name $cx $cy
  set cap_bottom [expr {min($cap_bottom, $cy - $length / 2.0 - 0.2)}]
  terminal $top n metal4 [expr {$cx + $cap_top_x}] [expr {$cy + $length / 2.0 - 0.5}]
  terminal $bottom n metal4 [expr {$cx + $width / 2.0 + $cap_bottom_x}] [expr {$cy + $length / 2.0}]
  set x [expr {$cx + $width / 2.0 + $cap_margin + $cap_gap}]
}

# resistor channel and resistors, staggered so that no stub crosses a head
set y [expr {min($n_ring_bottom, $cap_bottom) - $cap_clearance}]
foreach net $channel_nets(r) {
  set track(r,$net) $y
  set y [expr {$y - $track_pitch}]
}
set y [expr {$y + $track_pitch - $channel_gap - 0.2}]
set x [expr {$x_row + 1.0}]
foreach name $resistors {
  lassign [device $name] key kind nets width length
  lassign $nets left right
  set cx [expr {$x + $length / 2.0 + 2.2}]
  place $name $cx $y 90
  set head [expr {$length / 2.0 + $res_head}]
  foreach {xt net} [list [expr {$cx - $head}] $left [expr {$cx + $head}] $right] {
    via1 $xt $y
    terminal $net r metal2 $xt $y
  }
  set x [expr {$x + $res_stagger}]
  set y [expr {$y - $res_pitch}]
}

# -----------------------------------------------------------------------------
# Wiring
# -----------------------------------------------------------------------------
# metal2 stubs to their tracks; metal4 stubs of the capacitors rise to the
# highest track of their net and take every track of it on the way
set verticals {}
foreach item $terminals {
  lassign $item net channel layer x y0
  if {$layer eq "metal2"} {
    set y1 $track($channel,$net)
    rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    via2 $x $y1
    lappend track_x($channel,$net) $x
  } else {
    set y1 $y0
    foreach over {n p} {
      if {[info exists track($over,$net)]} {
        via3 $x $track($over,$net)
        lappend track_x($over,$net) $x
        set y1 [expr {max($y1, $track($over,$net))}]
        set linked($over,$net) 1
      }
    }
    rect metal4 [expr {$x - 0.24}] $y0 [expr {$x + 0.24}] $y1
    lappend verticals [list $x $y0 $y1]
  }
}

# metal4 links join the tracks of a net that no capacitor stub joined,
# placed near the middle of its terminals and clear of the capacitors
foreach net $link_nets {
  set ys {}
  set joined 1
  foreach channel {p n r} {
    if {[info exists track($channel,$net)]} {
      lappend ys $track($channel,$net)
      if {![info exists linked($channel,$net)]} {set joined 0}
    }
  }
  if {$joined} continue
  set xs {}
  foreach item $terminals {
    if {[lindex $item 0] eq $net} {lappend xs [lindex $item 3]}
  }
  set xs [lsort -real $xs]
  set preferred [lindex $xs [expr {[llength $xs] / 2}]]
  set y0 [tcl::mathfunc::min {*}$ys]
  set y1 [tcl::mathfunc::max {*}$ys]
  set reaches_r [expr {[info exists track(r,$net)]}]
  for {set step 0} {$step < 400} {incr step} {
    set x [expr {$preferred + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $link_pitch}]
    if {$x < $ring_width || $x > $p_right - $ring_width} continue
    if {$reaches_r && $x > $n_right - $ring_width} continue
    set clear 1
    foreach vertical $verticals {
      lassign $vertical vx vy0 vy1
      if {abs($vx - $x) < $link_pitch && $vy0 <= $y1 && $vy1 >= $y0} {
        set clear 0
        break
      }
    }
    if {$clear} break
  }
  if {!$clear} {error "no room for the link of $net"}
  rect metal4 [expr {$x - 0.24}] $y0 [expr {$x + 0.24}] $y1
  lappend verticals [list $x $y0 $y1]
  foreach channel {p n r} {
    if {[info exists track($channel,$net)] && $track($channel,$net) >= $y0
        && $track($channel,$net) <= $y1} {
      via3 $x $track($channel,$net)
      lappend track_x($channel,$net) $x
    }
  }
}

# tracks
foreach key [array names track_x] {
  set xs $track_x($key)
  set y $track($key)
  rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $track_width / 2.0}] \
              [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $track_width / 2.0}]
}

# port and probe labels on the leftmost end of a track
set index 1
foreach net [concat $ports $probes] {
  foreach channel {p n r} {
    if {[info exists track_x($channel,$net)]} {
      set x [expr {[tcl::mathfunc::min {*}$track_x($channel,$net)] - 0.1}]
      set y $track($channel,$net)
      box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
                 [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
      label $net c metal3
      if {$net in $ports} {
        port make $index
        incr index
      }
      break
    }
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
