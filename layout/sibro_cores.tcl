# ---------------------------------------------------------------------------
# sibro_cores.tcl  drawn cores, varactors and tails of SIBRO
# ---------------------------------------------------------------------------

drc off
locking disable
set build build/layout

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Magic puts the cuts 5 nm inside a via's box, so both metals are grown by
# 50 nm around it to give the end enclosure of the kit's via rules.
proc via {n x1 y1 x2 y2} {
    set below [expr {$n == 1 ? "m1" : "m$n"}]
    set above m[expr {$n + 1}]
    rect $below [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $above [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via$n $x1 $y1 $x2 $y2
}

# vias from metal 'from' up to metal 'to' (6 is TopMetal1) on one box
proc stack {from to x1 y1 x2 y2} {
    for {set n $from} {$n < [expr {min($to, 5)}]} {incr n} {
        via $n $x1 $y1 $x2 $y2
    }
    if {$to == 6} {
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        rect m5 [expr {$xc - 0.41}] [expr {$yc - 0.41}] [expr {$xc + 0.41}] [expr {$yc + 0.41}]
        rect m6 [expr {$xc - 0.85}] [expr {$yc - 0.85}] [expr {$xc + 0.85}] [expr {$yc + 0.85}]
        rect via5 [expr {$xc - 0.31}] [expr {$yc - 0.31}] [expr {$xc + 0.31}] [expr {$yc + 0.31}]
    }
}

proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
}

proc label_at {text layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $text c $layer
    port make
}

# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------

# Every MOS has one row of gate contacts on top and no vias of its own.
proc device {name type params} {
    load $name
    set all [dict merge [sg13g2::${type}_defaults] $params]
    sg13g2::${type}_draw $all
    property library sg13g2
    property gencell $type
    property parameters $all
}

set mos {topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0}
device var_coarse sg13_lv_nmos [dict merge $mos {w 1 l 0.13 nf 12}]
device var_fine   sg13_lv_nmos [dict merge $mos {w 1 l 0.13 nf 1}]
device tail_half  sg13_lv_nmos [dict merge $mos {w 2 l 0.25 nf 19}]
device tg_n       sg13_lv_nmos [dict merge $mos {w 2 l 0.13 nf 4}]
device tg_p       sg13_lv_pmos [dict merge $mos {w 2 l 0.13 nf 4}]
device hold_n     sg13_lv_nmos [dict merge $mos {w 1 l 0.13 nf 1}]
device inv_n      sg13_lv_nmos [dict merge $mos {w 0.5 l 0.13 nf 1}]
device inv_p      sg13_lv_pmos [dict merge $mos {w 1 l 0.13 nf 1}]
device clamp_p    sg13_lv_pmos [dict merge $mos {w 2 l 0.13 nf 1}]
device cap_couple cap_cmim {w 3.9 l 3.9}
device cap_decap  cap_cmim {w 10 l 10}

# The kit's npn13G2 and rppd come from its PCells, kept exactly as drawn.
gds readonly true
gds read $build/sibro_npn.gds
gds read $build/sibro_rppd.gds

# ---------------------------------------------------------------------------
# Tail unit
# ---------------------------------------------------------------------------

# Two 19-finger halves face one gate_int bar, with the select cluster beside
# them: columns K (hold nMOS, clamp pMOS), T (transmission gate) and I
# (select inverter), nMOS below and pMOS flipped above.
load sibro_tail_unit
set pitch  0.63
set half_a 2.73
set xk     7.4
set xt     9.91
set xi     12.62
set edge   14.12
set ynt    0.905
set ypb    2.855

place tail_half 0 0
place tail_half 0 $half_a v

# vss rails and substrate ties
ptap -7.0 -2.4 $edge -1.6
rect m1 -7.0 -2.3 $edge -1.7
ptap -7.0 4.31 6.3 5.11
rect m1 -7.0 4.41 6.3 5.01
rect m1 -7.0 -2.3 -6.7 5.01

for {set i 0} {$i <= 19} {incr i} {
    set x [expr {($i - 9.5) * $pitch}]
    if {$i % 2 == 0} {
        rect m1 [expr {$x - 0.13}] -1.75 [expr {$x + 0.13}] -1.0
        rect m1 [expr {$x - 0.13}] 3.7 [expr {$x + 0.13}] 4.5
    } else {
        via 1 [expr {$x - 0.1}] -0.75 [expr {$x + 0.1}] 0.55
        via 1 [expr {$x - 0.1}] 2.18 [expr {$x + 0.1}] 3.48
    }
}

# tail bars, joined at the outer end
rect m2 -6.6 -0.8 6.135 0.6
rect m2 -6.6 2.13 6.135 3.53
rect m2 -6.6 -0.8 -6.2 3.53
via 2 -6.55 -0.6 -6.25 3.3

# gate_int bar, both halves
rect m1 -5.8 1.045 6.7 1.685
via 1 6.45 1.145 6.65 1.345
rect m2 6.4 0.3 6.7 1.4
rect m2 6.4 0.3 10.57 0.6

# cluster devices
place clamp_p $xk [expr {$ypb + 0.905}] v
place hold_n  $xk [expr {$ynt - 0.405}]
place tg_n    $xt [expr {$ynt - 0.905}]
place tg_p    $xt [expr {$ypb + 0.905}] v
place inv_n   $xi [expr {$ynt - 0.155}]
place inv_p   $xi [expr {$ypb + 0.405}] v

# gate tracks: g1 carries sel, g2 carries sel_n
rect m2 7.25 1.455 13.72 1.755
rect m2 7.8 2.005 12.52 2.305
rect m1 7.27 1.405 7.53 2.715
via 1 7.3 1.505 7.5 1.705
rect m1 7.27 1.045 8.1 1.205
rect m1 7.8 1.045 8.1 2.355
via 1 7.85 2.055 8.05 2.255
rect m1 9.015 1.045 10.805 1.755
via 1 9.3 1.505 9.5 1.705
rect m1 9.015 2.005 10.805 2.715
via 1 9.3 2.055 9.5 2.255
rect m1 12.42 1.045 12.82 2.715
via 1 12.52 1.505 12.72 1.705

# vss and vdd
rect m1 7.525 -1.75 7.785 0.0
rect m1 12.745 -1.75 13.005 0.5
rect nwell 6.69 2.545 [expr {$edge + 0.3}] 6.2
ntap 6.95 5.3 $edge 5.9
rect m1 6.95 5.4 $edge 5.85
rect m1 7.525 4.75 7.785 5.45
rect m1 12.745 3.75 13.005 5.45

# clamp drain to the tail bar
via 1 7.045 3.0 7.245 3.2
rect m2 6.0 2.95 7.295 3.25

# gate_int
via 1 7.045 0.35 7.245 0.55
foreach x {9.4 10.42} {
    via 1 [expr {$x - 0.1}] 0.35 [expr {$x + 0.1}] 0.55
    via 1 [expr {$x - 0.1}] 3.5 [expr {$x + 0.1}] 3.7
}
via 2 9.3 0.35 9.5 0.55
via 2 9.3 3.5 9.5 3.7
rect m2 9.25 3.35 9.55 3.85
rect m2 9.25 3.45 10.57 3.75
rect m3 9.3 0.35 9.5 3.7

# tgate, pin on metal 3
foreach y {-0.6 4.35} {
    foreach x {8.89 9.91 10.93} {
        via 1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.2}]
    }
    rect m2 8.5 [expr {$y - 0.05}] 11.08 [expr {$y + 0.25}]
    via 2 8.6 $y 8.8 [expr {$y + 0.2}]
}
rect m3 8.55 -0.65 8.85 4.65

# sel_n from the inverter
via 1 12.265 3.0 12.465 3.2
rect m2 12.215 2.005 12.515 3.25
via 1 12.265 0.55 12.465 0.75
via 2 12.265 0.55 12.465 0.75
rect m2 12.215 0.45 12.515 0.95
rect m3 12.215 0.5 12.515 2.305
via 2 12.265 2.055 12.465 2.255

# sel pin on metal 3
via 2 13.47 1.505 13.67 1.705
rect m3 13.42 -0.65 13.72 4.65

# ---------------------------------------------------------------------------
# Core rows
# ---------------------------------------------------------------------------

# Column k holds port p(k+1): its TopMetal1 stripe, one npn13G2 of each core
# with the collector on that port, and the coupling capacitor from that port
# to the opposite group's base line.
proc column_x {k} { return [expr {4.75 + 9.5 * $k}] }

set core_left  -3.4
set core_right 37.9

# Base lines relative to the npn origin. They are antiphase, so they run 1.9 um
# apart to keep their coupling off the base drive.
set base_y {a {-4.1 -3.6} b {-6.5 -6.0}}

proc core_row {y0 groups} {
    global base_y core_left core_right
    lassign [dict get $base_y a] a1 a2
    lassign [dict get $base_y b] b1 b2
    rect m3 $core_left [expr {$y0 + $a1}] $core_right [expr {$y0 + $a2}]
    rect m3 $core_left [expr {$y0 + $b1}] $core_right [expr {$y0 + $b2}]

    # Emitter line on metal 2, doubled on metals 3 and 4 between the port
    # stripes only, to keep it out from under them.
    rect m2 0 [expr {$y0 - 0.785}] $core_right [expr {$y0 + 0.77}]
    set x1 0
    for {set k 0} {$k <= 4} {incr k} {
        set x2 [expr {$k < 4 ? [column_x $k] - 1.1 : $core_right}]
        rect m3 $x1 [expr {$y0 - 1.2}] $x2 [expr {$y0 + 1.2}]
        rect m4 $x1 [expr {$y0 - 1.2}] $x2 [expr {$y0 + 1.2}]
        set x1 [expr {$x2 + 2.2}]
    }

    for {set k 0} {$k < 4} {incr k} {
        set xc [column_x $k]
        set own [lindex $groups $k]
        set other [expr {$own eq "a" ? "b" : "a"}]
        place sibro_npn [expr {$xc - 0.925}] $y0

        # collector straight up to the port stripe, two TopVia1 cuts
        stack 1 5 [expr {$xc - 0.6}] [expr {$y0 + 1.14}] [expr {$xc + 0.6}] [expr {$y0 + 1.34}]
        rect m5 [expr {$xc - 0.41}] [expr {$y0 + 0.41}] [expr {$xc + 0.41}] [expr {$y0 + 2.07}]
        rect via5 [expr {$xc - 0.31}] [expr {$y0 + 0.51}] [expr {$xc + 0.31}] [expr {$y0 + 1.97}]

        # emitter ends onto the line
        foreach side {-1 1} {
            set xa [expr {$xc + $side * 1.15}]
            set xb [expr {$xc + $side * 1.65}]
            via 2 [expr {min($xa, $xb)}] [expr {$y0 - 0.6}] [expr {max($xa, $xb)}] [expr {$y0 + 0.6}]
            via 3 [expr {min($xa, $xb)}] [expr {$y0 - 0.6}] [expr {max($xa, $xb)}] [expr {$y0 + 0.6}]
        }

        # base down to its line
        rect m1 [expr {$xc - 0.25}] [expr {$y0 + $b1}] [expr {$xc + 0.25}] [expr {$y0 - 1.02}]
        lassign [dict get $base_y $own] l1 l2
        via 1 [expr {$xc - 0.15}] [expr {$y0 + $l1 + 0.1}] [expr {$xc + 0.15}] [expr {$y0 + $l2 - 0.1}]
        via 2 [expr {$xc - 0.15}] [expr {$y0 + $l1 + 0.1}] [expr {$xc + 0.15}] [expr {$y0 + $l2 - 0.1}]

        # coupling capacitor, bottom plate up to the other line
        place cap_couple $xc [expr {$y0 - 9.85}]
        lassign [dict get $base_y $other] l1 l2
        rect m5 [expr {$xc + 1.2}] [expr {$y0 - 7.4}] [expr {$xc + 2.2}] [expr {$y0 + $l2}]
        via 3 [expr {$xc + 1.4}] [expr {$y0 + $l1 + 0.1}] [expr {$xc + 2.0}] [expr {$y0 + $l2 - 0.1}]
        via 4 [expr {$xc + 1.4}] [expr {$y0 + $l1 + 0.1}] [expr {$xc + 2.0}] [expr {$y0 + $l2 - 0.1}]
    }
}

# ---------------------------------------------------------------------------
# Varactor rows
# ---------------------------------------------------------------------------

# One row holds one varactor section in every column: gates on the column's
# port, drains and sources on the row's control bar (metals 2 and 3).
proc varactor_row {yr cell fingers x_end} {
    set half [expr {($fingers / 2.0 - 0.5) * 0.51 + 0.13}]
    rect m2 -0.5 [expr {$yr - 0.45}] 37.9 [expr {$yr + 0.25}]
    rect m3 -0.5 [expr {$yr - 0.45}] $x_end [expr {$yr + 0.25}]
    for {set k 0} {$k < 4} {incr k} {
        set xc [column_x $k]
        place $cell $xc $yr
        rect m1 [expr {$xc - $half}] [expr {$yr + 0.545}] [expr {$xc + $half}] [expr {$yr + 0.845}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set x [expr {$xc + ($i - $fingers / 2.0) * 0.51}]
            rect via1 [expr {$x - 0.1}] [expr {$yr - 0.4}] [expr {$x + 0.1}] [expr {$yr + 0.2}]
        }
        via 2 [expr {$xc - $half}] [expr {$yr - 0.35}] [expr {$xc + $half}] [expr {$yr + 0.15}]
        stack 1 6 [expr {$xc - 0.3}] [expr {$yr + 0.595}] [expr {$xc + 0.3}] [expr {$yr + 0.795}]
    }
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

load sibro_cores

# tails at the bottom, core rows above them, varactors at the port edge
set tail_rows  7
set tail_pitch 9.0
set tail_base  2.4
set unit_left  3.2
set unit_right 35.0
set core_y     {even 110.0 exp 93.0 odd 76.0}
set var_base   116.5
set var_pitch  2.0
set top_edge   136.0

# vertical lines, by x
set riser_left  {tail0 -6.1 tail1 -7.6 tail2 -9.1}
set riser_right {tail0 42.6 tail1 44.1 tail2 45.6}
set line_x      -4.6
set vss_x       47.1
set decap_x     54.3
set control_x   {coarse0 60.6 coarse1 61.8 coarse2 63.0 fine0 64.2 fine1 65.4 fine2 66.6}
set bus_x       {tgate 16.9 sel0 18.1 sel1 19.3 sel2 20.5}
set vdd_x       17.5
set vss_mid     20.0

# ---------------------------------------------------------------------------
# Tank ports
# ---------------------------------------------------------------------------

for {set k 0} {$k < 4} {incr k} {
    set xc [column_x $k]
    rect m6 [expr {$xc - 0.9}] [expr {[dict get $core_y odd] - 11.6}] [expr {$xc + 0.9}] $top_edge
    label_at p[expr {$k + 1}] m6 [expr {$xc - 0.9}] [expr {$top_edge - 1.0}] [expr {$xc + 0.9}] $top_edge
}

# ---------------------------------------------------------------------------
# Cores
# ---------------------------------------------------------------------------

# groups of p1..p4 in each core: even p1 p2 | p3 p4, expansion p1 p4 | p2 p3,
# odd p1 p3 | p2 p4
set core_groups {even {a a b b} exp {a b b a} odd {a b a b}}
set core_tail {even tail0 exp tail1 odd tail2}

foreach core {even exp odd} {
    set y0 [dict get $core_y $core]
    core_row $y0 [dict get $core_groups $core]
    set tail [dict get $core_tail $core]

    # emitter line out to the tail risers on both sides
    set xl [dict get $riser_left $tail]
    set xr [dict get $riser_right $tail]
    rect m3 $xl [expr {$y0 - 1.2}] 0 [expr {$y0 + 1.2}]
    rect m3 $core_right [expr {$y0 - 1.2}] [expr {$xr + 1.0}] [expr {$y0 + 1.2}]
    via 3 [expr {$xl + 0.2}] [expr {$y0 - 1.0}] [expr {$xl + 0.8}] [expr {$y0 + 1.0}]
    via 3 [expr {$xr + 0.2}] [expr {$y0 - 1.0}] [expr {$xr + 0.8}] [expr {$y0 + 1.0}]

    # bias feeds from the line, one to each base line
    foreach {group x} {a -1.6 b -3.1} {
        place sibro_rppd $x [expr {$y0 - 11.0}]
        lassign [dict get $base_y $group] l1 l2
        rect m1 [expr {$x + 0.02}] [expr {$y0 - 7.27}] [expr {$x + 0.48}] [expr {$y0 + $l2}]
        via 1 [expr {$x + 0.05}] [expr {$y0 + $l1 + 0.1}] [expr {$x + 0.45}] [expr {$y0 + $l2 - 0.1}]
        via 2 [expr {$x + 0.05}] [expr {$y0 + $l1 + 0.1}] [expr {$x + 0.45}] [expr {$y0 + $l2 - 0.1}]
        rect m1 $line_x [expr {$y0 - 11.43}] [expr {$x + 0.48}] [expr {$y0 - 11.13}]
    }
    via 1 [expr {$line_x + 0.1}] [expr {$y0 - 11.38}] [expr {$line_x + 0.5}] [expr {$y0 - 11.18}]
}
rect m2 $line_x 0 [expr {$line_x + 0.6}] [expr {[dict get $core_y even] - 11.13}]
label_at line m2 $line_x 0 [expr {$line_x + 0.6}] 1.0

# ---------------------------------------------------------------------------
# Varactors
# ---------------------------------------------------------------------------

set var_rows {fine2 var_fine 1 fine1 var_fine 1 fine0 var_fine 1
              coarse2 var_coarse 12 coarse2 var_coarse 12
              coarse1 var_coarse 12 coarse1 var_coarse 12
              coarse0 var_coarse 12 coarse0 var_coarse 12}
set i 8
foreach {net cell fingers} $var_rows {
    set yr [expr {$var_base + $var_pitch * $i}]
    set xn [dict get $control_x $net]
    varactor_row $yr $cell $fingers [expr {$xn + 0.6}]
    via 3 [expr {$xn + 0.05}] [expr {$yr - 0.35}] [expr {$xn + 0.55}] [expr {$yr + 0.15}]
    incr i -1
}

# substrate ties above and below
foreach y [list [expr {$var_base - 1.9}] [expr {$var_base + 8 * $var_pitch + 1.35}]] {
    ptap -0.5 $y $vss_x [expr {$y + 0.8}]
    rect m1 -0.5 [expr {$y + 0.15}] [expr {$vss_x + 1.0}] [expr {$y + 0.65}]
    via 1 [expr {$vss_x + 0.2}] [expr {$y + 0.2}] [expr {$vss_x + 0.8}] [expr {$y + 0.6}]
}

# ---------------------------------------------------------------------------
# Tails
# ---------------------------------------------------------------------------

# Units of the three cores are interleaved so that each core's units share
# one centroid: 3, 4 and 7 units for even, expansion and odd.
set tail_slots {
    {tail1 tail2} {tail2 tail0} {tail2 tail1} {tail0 tail2}
    {tail1 tail2} {tail0 tail2} {tail2 tail1}
}
set track_y {tgate 0.0 tail0 1.0 tail1 2.0 tail2 3.0}

for {set r 0} {$r < $tail_rows} {incr r} {
    set y [expr {$tail_base + $tail_pitch * $r}]

    # Rails, ties and well across the row. The ties only fill the gaps
    # between units, because contact arrays of two cells must not overlap.
    set gap_left [expr {$unit_left + $edge}]
    set gap_right [expr {$unit_right - $edge}]
    if {[lindex $tail_slots $r 1] eq ""} {
        set gap_right [expr {$unit_right + 7.0}]
    }
    ptap $gap_left [expr {$y - 2.4}] $gap_right [expr {$y - 1.6}]
    ntap $gap_left [expr {$y + 5.3}] [expr {min($gap_right, $unit_right - 6.95)}] [expr {$y + 5.9}]
    rect m1 [expr {$unit_left - 7.0}] [expr {$y - 2.3}] [expr {$vss_x + 1.0}] [expr {$y - 1.7}]
    via 1 [expr {$vss_x + 0.2}] [expr {$y - 2.2}] [expr {$vss_x + 0.8}] [expr {$y - 1.8}]
    via 1 [expr {$vss_mid + 0.1}] [expr {$y - 2.2}] [expr {$vss_mid + 0.5}] [expr {$y - 1.8}]
    rect nwell [expr {$unit_left + 6.69}] [expr {$y + 2.545}] [expr {$unit_right - 6.69}] [expr {$y + 6.2}]
    rect m1 [expr {$unit_left + 6.95}] [expr {$y + 5.4}] [expr {$unit_right - 6.95}] [expr {$y + 5.85}]
    via 1 [expr {$vdd_x + 0.1}] [expr {$y + 5.5}] [expr {$vdd_x + 0.5}] [expr {$y + 5.75}]

    # select and tgate tracks across the middle
    foreach {net dy} $track_y {
        rect m4 [expr {$unit_left + 8.5}] [expr {$y + $dy - 0.25}] [expr {$unit_right - 8.5}] [expr {$y + $dy + 0.25}]
    }
    foreach {net x} $bus_x {
        set dy [dict get $track_y [expr {$net eq "tgate" ? "tgate" : "tail[string index $net end]"}]]
        via 4 [expr {$x + 0.05}] [expr {$y + $dy - 0.15}] [expr {$x + 0.55}] [expr {$y + $dy + 0.15}]
    }

    foreach side {left right} tail [lindex $tail_slots $r] {
        if {$tail eq ""} continue
        if {$side eq "left"} {
            set xu $unit_left
            set dir 1
            set orient ""
            set riser [dict get $riser_left $tail]
        } else {
            set xu $unit_right
            set dir -1
            set orient h
            set riser [dict get $riser_right $tail]
        }
        place sibro_tail_unit $xu $y $orient

        # tail out to its riser
        set x_pin [expr {$xu - $dir * 6.4}]
        rect m3 [expr {min($x_pin, $riser)}] [expr {$y + 0.6}] [expr {max($x_pin, $riser + 1.0)}] [expr {$y + 1.6}]
        via 3 [expr {$riser + 0.2}] [expr {$y + 0.8}] [expr {$riser + 0.8}] [expr {$y + 1.4}]

        # tgate and sel pins onto their tracks
        foreach {pin net} [list 8.7 tgate 13.57 $tail] {
            set x [expr {$xu + $dir * $pin}]
            set dy [dict get $track_y $net]
            via 3 [expr {$x - 0.1}] [expr {$y + $dy - 0.15}] [expr {$x + 0.1}] [expr {$y + $dy + 0.15}]
        }
    }
}

# risers from the tails to the emitter lines
set tail_top [expr {$tail_base + $tail_pitch * ($tail_rows - 1)}]
foreach tail {tail0 tail1 tail2} core {even exp odd} {
    set y0 [dict get $core_y $core]
    foreach x [list [dict get $riser_left $tail] [dict get $riser_right $tail]] {
        rect m4 $x [expr {$tail_base + 0.6}] [expr {$x + 1.0}] [expr {$y0 + 1.2}]
    }
}

# select, tgate and supply lines to the bottom edge
foreach {net x} $bus_x {
    rect m5 $x 0 [expr {$x + 0.6}] [expr {$tail_top + 3.5}]
    label_at $net m5 $x 0 [expr {$x + 0.6}] 1.0
}
rect m2 $vdd_x 0 [expr {$vdd_x + 0.6}] [expr {$tail_top + 6.0}]
label_at vdd m2 $vdd_x 0 [expr {$vdd_x + 0.6}] 1.0
rect m2 $vss_mid 0 [expr {$vss_mid + 0.6}] [expr {$tail_top}]

# ---------------------------------------------------------------------------
# Decoupling and control lines
# ---------------------------------------------------------------------------

# The bottom plates of the six decoupling capacitors are joined on their
# left edges and tied to the vss spine below the lowest one. The metal 5
# bottom plates are 11.2 um square, wider than 10 um, so at an 11.8 um pitch
# they stand 0.6 um apart (M5.f); the base keeps the top one 1.55 um below
# the top edge.
set decap_base 64.25
set decap_pitch 11.8
rect m2 $vss_x 0 [expr {$vss_x + 1.0}] [expr {$var_base + 8 * $var_pitch + 2.0}]
rect m2 $vss_mid 0 [expr {$vss_x + 1.0}] 1.2
label_at vss m2 $vss_mid 0 [expr {$vss_mid + 0.6}] 1.0
rect m5 [expr {$vss_x - 0.1}] [expr {$decap_base - 1.6}] [expr {$decap_x - 5.3}] [expr {$decap_base + 6 * $decap_pitch}]
stack 2 5 [expr {$vss_x + 0.2}] [expr {$decap_base - 1.4}] [expr {$vss_x + 0.8}] [expr {$decap_base - 0.6}]

set n 0
foreach {net x} $control_x {
    set yd [expr {$decap_base + 5.6 + $decap_pitch * $n}]
    place cap_decap $decap_x $yd
    rect m6 [expr {$decap_x + 4.0}] [expr {$yd - 1.0}] [expr {$x + 0.85}] [expr {$yd + 1.0}]
    stack 4 6 [expr {$x + 0.2}] [expr {$yd - 0.3}] [expr {$x + 0.4}] [expr {$yd + 0.3}]
    set top [expr {$var_base + $var_pitch * 8 + 0.5}]
    rect m4 $x 0 [expr {$x + 0.6}] $top
    label_at $net m4 $x 0 [expr {$x + 0.6}] 1.0
    incr n
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
gds write $build/sibro_cores.gds
quit -noprompt
