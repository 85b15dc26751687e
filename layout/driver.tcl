# mamey-lead driver layout

set gds_file build/layout/driver.gds
load driver -silent
snap internal
box values 0 0 0 0

# Coordinates are in um on the 5 nm grid
proc u {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Vias from the kit's own drawing procs, centred on a point
proc via {level x y} {
    set size [dict get {1 0.26 2 0.28 3 0.32} $level]
    set half [expr {$size / 2.0}]
    box values [u [expr {$x - $half}]] [u [expr {$y - $half}]] [u [expr {$x + $half}]] [u [expr {$y + $half}]]
    sky130::via${level}_draw
}

# Via stack from metal `from` up to metal `to`
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# Place a kit MOS with its guard ring's lower-left corner at x0 y0
# Both gate contact rows are drawn, which keeps the device centred in its cell.
proc mos {name model w l nf x0 y0} {
    global dev
    box values [u $x0] [u $y0] [u $x0] [u $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        topc 1 botc 1 guard 1 viagb 100 full_metal 1
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set cx [expr {($bx1 + $bx2) * 0.0025}]
    set cy [expr {($by1 + $by2) * 0.0025}]
    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$cx + ($j - $nf / 2.0) * $pitch}]
    }
    set gate_gap [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set dev($name,cx) $cx
    set dev($name,cy) $cy
    set dev($name,w) $w
    set dev($name,l) $l
    set dev($name,nf) $nf
    set dev($name,cols) $columns
    set dev($name,gate) [expr {$cy + $w / 2.0 + $gate_gap}]
    set dev($name,drain) [expr {$w >= 1 ? $cy + $w / 2.0 - 0.25 : $cy}]
    set dev($name,source) [expr {$cy - $w / 2.0 + 0.25}]
    set dev($name,ring) [expr {$by1 * 0.005 + 0.265}]
    set dev($name,left) [expr {$bx1 * 0.005 + 0.265}]
    set dev($name,right) [expr {$bx2 * 0.005 - 0.265}]
    set dev($name,top) [expr {$by2 * 0.005 - 0.265}]
    return [expr {$dev($name,right) - $dev($name,left)}]
}

# Place a row of devices, rings 0.5 um apart, joined by an m1 rail on the ring bottoms
# Rings are never shared, because Magic refuses contacts that partly overlap across cells.
proc row {x0 y0 devices} {
    set x $x0
    foreach spec $devices {
        set x [expr {$x + [mos {*}$spec $x $y0] + 0.5}]
    }
    set x [expr {$x - 0.5}]
    hwire m1 $y0 [expr {$x0 + 0.1}] [expr {$x - 0.1}] 0.23
    return $x
}

# One n-well over a group of pfets, so the gaps between rings stay in the well
proc well {names} {
    global dev
    set x1 [tcl::mathfunc::min {*}[lmap name $names {set dev($name,left)}]]
    set x2 [tcl::mathfunc::max {*}[lmap name $names {set dev($name,right)}]]
    set y1 [tcl::mathfunc::min {*}[lmap name $names {set dev($name,ring)}]]
    set y2 [tcl::mathfunc::max {*}[lmap name $names {set dev($name,top)}]]
    rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
}

proc col {name j} {
    global dev
    return [lindex $dev($name,cols) $j]
}

# Tie a single-finger source to the guard ring with an m1 hook
# The hook leaves the bottom of the source column sideways, clear of the gate contact.
proc hook {name} {
    global dev
    set x [col $name 1]
    set bottom [expr {$dev($name,cy) - $dev($name,w) / 2.0}]
    rect m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.40}] [expr {$bottom + 0.23}]
    rect m1 [expr {$x + 0.17}] [expr {$dev($name,ring) - 0.115}] [expr {$x + 0.40}] [expr {$bottom + 0.23}]
}

# Gate contact bar over the top poly contacts, with a via to m2 at x
proc gate {name x} {
    global dev
    set y $dev($name,gate)
    hwire m1 $y [expr {[col $name 0] - 0.065}] [expr {max($x, [col $name end]) + 0.065}] 0.23
    via 1 $x $y
}

# Drain and source straps on m2 across their columns
proc strap {name parity y} {
    global dev
    set xs {}
    for {set j $parity} {$j <= $dev($name,nf)} {incr j 2} {
        via 1 [col $name $j] $y
        lappend xs [col $name $j]
    }
    hwire m2 $y [lindex $xs 0] [lindex $xs end] 0.26
}

# Multi-finger source on the body: strap, then m2 jogs down to the ring
proc source_to_ring {name} {
    global dev
    strap $name 1 $dev($name,source)
    for {set j 1} {$j <= $dev($name,nf)} {incr j 2} {
        vwire m2 [col $name $j] $dev($name,source) $dev($name,ring) 0.26
        via 1 [col $name $j] $dev($name,ring)
    }
}

# Dummy: drain, gate and source on one m1 plate, tied to the ring
proc dummy {name} {
    global dev
    rect m1 [expr {[col $name 0] - 0.115}] [expr {$dev($name,cy) + $dev($name,w) / 2.0 - 0.2}] \
        [expr {[col $name 1] + 0.115}] [expr {$dev($name,gate) + 0.115}]
    hook $name
}

# Standard hookups, returning the stub points of gate, drain and source
proc multi {name {source_on_body 0}} {
    global dev
    gate $name [col $name 2]
    strap $name 0 $dev($name,drain)
    if {$source_on_body} {
        source_to_ring $name
    } else {
        strap $name 1 $dev($name,source)
    }
}

proc single {name} {
    global dev
    set gate_x [col $name 1]
    # Short gates get their via beside the source column, a stub pitch from the drain
    if {$dev($name,l) < 0.3} {
        set gate_x [expr {$gate_x + 0.35}]
    }
    gate $name $gate_x
    via 1 [col $name 0] $dev($name,drain)
    if {$dev($name,l) < 0.3} {
        set pad_y [expr {2 * $dev($name,cy) - $dev($name,gate)}]
        rect m1 [expr {$dev($name,cx) - 0.145}] [expr {$pad_y - 0.215}] [expr {$dev($name,cx) + 0.145}] [expr {$pad_y + 0.115}]
    }
    hook $name
    set dev($name,gate_x) $gate_x
}

# Diode: gate via joined to the drain in m2
proc diode {name} {
    global dev
    if {$dev($name,nf) == 1} {
        set gate_x $dev($name,gate_x)
        hwire m2 $dev($name,gate) [col $name 0] $gate_x 0.26
        vwire m2 [col $name 0] $dev($name,gate) $dev($name,drain) 0.26
    } else {
        vwire m2 [col $name 2] $dev($name,gate) $dev($name,drain) 0.26
    }
}

# Stub from an m2 point up to an m4 track, through m3
# A stub is at least 0.6 um long, so that short ones keep the m3 minimum area.
proc stub {x y track} {
    stack $x $y 2 3
    set low [expr {min($y, $track)}]
    set high [expr {max($y, $track, $low + 0.6)}]
    vwire m3 $x $low $high 0.42
    via 3 $x $track
}

proc gate_stub {name track} {
    global dev
    if {$dev($name,nf) == 1} {
        stub $dev($name,gate_x) $dev($name,gate) $track
    } else {
        stub [col $name 2] $dev($name,gate) $track
    }
}

proc drain_stub {name track} {
    global dev
    stub [col $name 0] $dev($name,drain) $track
}

proc source_stub {name track} {
    global dev
    stub [col $name 1] $dev($name,source) $track
}

# Floorplan

# Trunks on m3 in the left corridor, one per net, out nearest the devices
# fa and fb swing in antiphase, so they keep v1 between them here and quiet nets
# between them in every row. Their coupling counts twice in the feedforward pole.
set trunk_nets {vss vdd en enb ib nb inp inn tail1 tail2 tail3 m1d slew ns fa v1 fb out}
set x 0.6
foreach net $trunk_nets {
    set trunk($net) $x
    set x [expr {$x + 0.8}]
}
set x_devices 16.0

# Row bases (guard ring centre lines) and m4 tracks in each row
set y_n1 0.0
set y_n2 13.57
set y_p1 23.54
set y_p2 32.0
set y_cap 45.5

proc tracks {base nets} {
    global track
    set y $base
    foreach net $nets {
        set track($net) $y
        set y [expr {$y + 0.8}]
    }
}

# NMOS input row: cascodes, VA pair, first-stage pair
set x_end_n1 [row $x_devices $y_n1 {
    {DN3 nfet_01v8_lvt 2.5 0.5 1}
    {MC3a nfet_01v8_lvt 2.5 0.5 2}
    {MC4a nfet_01v8_lvt 2.5 0.5 2}
    {MC4b nfet_01v8_lvt 2.5 0.5 2}
    {MC3b nfet_01v8_lvt 2.5 0.5 2}
    {DN4 nfet_01v8_lvt 2.5 0.5 1}
    {DN1 nfet_01v8_lvt 5 0.5 1}
    {M3a nfet_01v8_lvt 5 0.5 2}
    {M4a nfet_01v8_lvt 5 0.5 2}
    {M4b nfet_01v8_lvt 5 0.5 2}
    {M3b nfet_01v8_lvt 5 0.5 2}
    {DN2 nfet_01v8_lvt 5 0.5 1}
    {DN5 nfet_01v8_lvt 10 1 1}
    {M1a nfet_01v8_lvt 10 1 2}
    {M2a nfet_01v8_lvt 10 1 2}
    {M2b nfet_01v8_lvt 10 1 2}
    {M1b nfet_01v8_lvt 10 1 2}
    {DN6 nfet_01v8_lvt 10 1 1}
}]

# NMOS bias row: output sink, clamps, bias mirror
set x_end_n2 [row $x_devices $y_n2 {
    {DN7 nfet_01v8 2 0.5 1}
    {MSa nfet_01v8 2 0.5 6}
    {MND1 nfet_01v8 2 0.5 1}
    {MSb nfet_01v8 2 0.5 6}
    {DN8 nfet_01v8 2 0.5 1}
    {MKNS nfet_01v8 2 0.15 1}
    {MKSL nfet_01v8 1 0.5 1}
    {MSR nfet_01v8 0.42 6 1}
    {MKNB nfet_01v8 1 0.5 1}
    {MENN nfet_01v8 0.5 0.5 1}
    {DN9 nfet_01v8 5 1 1}
    {MND nfet_01v8 5 1 2}
    {MT1 nfet_01v8 3.8 1 2}
    {MT2 nfet_01v8 5 1 2}
    {MNL nfet_01v8 5.4 1 2}
    {DN10 nfet_01v8 5 1 1}
}]

# PMOS row on vdd: VA loads, first-stage loads, bias mirror, switches
set x_end_p1 [row $x_devices $y_p1 {
    {DP1 pfet_01v8_lvt 1 1 1}
    {MD3a pfet_01v8_lvt 1 1 1}
    {MD4a pfet_01v8_lvt 1 1 1}
    {MX3 pfet_01v8_lvt 1 1 1}
    {MX4 pfet_01v8_lvt 1 1 1}
    {MD4b pfet_01v8_lvt 1 1 1}
    {MD3b pfet_01v8_lvt 1 1 1}
    {DP2 pfet_01v8_lvt 1 1 1}
    {DP3 pfet_01v8_lvt 1.2 2 1}
    {ML1 pfet_01v8_lvt 1.2 2 1}
    {ML2 pfet_01v8_lvt 1.2 2 1}
    {DP4 pfet_01v8_lvt 1.2 2 1}
    {DP5 pfet_01v8 4 1 1}
    {MBD pfet_01v8 4 1 5}
    {MBN pfet_01v8 4 1 5}
    {MT3 pfet_01v8 4 1 6}
    {DP6 pfet_01v8 4 1 1}
    {MENP pfet_01v8 1 0.5 1}
    {MSW pfet_01v8 2 0.5 1}
    {MKIB pfet_01v8 1 0.5 1}
    {MKV1 pfet_01v8 4 0.15 1}
}]

# PMOS row: feedforward pair in its own well on tail3, then the class-A device
set x_end_mf [row $x_devices $y_p2 {
    {DF1 pfet_01v8_lvt 5 0.5 1}
    {MF1a pfet_01v8_lvt 5 0.5 2}
    {MF2a pfet_01v8_lvt 5 0.5 2}
    {MF2b pfet_01v8_lvt 5 0.5 2}
    {MF1b pfet_01v8_lvt 5 0.5 2}
    {DF2 pfet_01v8_lvt 5 0.5 1}
}]
set x_ma [expr {$x_end_mf + 3.0}]
set x_end_p2 [row $x_ma $y_p2 {{MA pfet_01v8 10 0.5 40}}]
well {DP1 MD3a MD4a MX3 MX4 MD4b MD3b DP2 DP3 ML1 ML2 DP4 DP5 MBD MBN MT3 DP6 MENP MSW MKIB MKV1}
well {DF1 MF1a MF2a MF2b MF1b DF2}

tracks [expr {$y_n1 + 1.0}] {fa_n c3 tail2 vcas c4 fb_n inp_n inn_n tail1_n v1_n m1d_n}
tracks [expr {$y_n2 + 0.43}] {out_n ns_n slew_n enb_n en_n nb_n tail1 tail2_n}
tracks [expr {$y_p1 + 0.36}] {fa_p ib nb tail3_p fb_p m1d v1_p en enb rtop}
tracks [expr {$y_p2 + 0.6}] {fa vdd_p tail3 fb ns slew v1 out}

# Hookups

# Dummies
foreach name {DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DP1 DP2 DP3 DP4 DP5 DP6 DF1 DF2} {
    dummy $name
}

# VA pair M3 M4, common centroid
foreach name {M3a M3b M4a M4b} {
    multi $name
}
foreach name {M3a M3b} {
    gate_stub $name $track(inp_n)
    drain_stub $name $track(c3)
    source_stub $name $track(tail2)
}
foreach name {M4a M4b} {
    gate_stub $name $track(inn_n)
    drain_stub $name $track(c4)
    source_stub $name $track(tail2)
}

# Cascodes MC3 MC4
foreach name {MC3a MC3b MC4a MC4b} {
    multi $name
    gate_stub $name $track(vcas)
}
foreach name {MC3a MC3b} {
    drain_stub $name $track(fa_n)
    source_stub $name $track(c3)
}
foreach name {MC4a MC4b} {
    drain_stub $name $track(fb_n)
    source_stub $name $track(c4)
}

# First-stage pair M1 M2, common centroid
foreach name {M1a M1b M2a M2b} {
    multi $name
    source_stub $name $track(tail1_n)
}
foreach name {M1a M1b} {
    gate_stub $name $track(inp_n)
    drain_stub $name $track(v1_n)
}
foreach name {M2a M2b} {
    gate_stub $name $track(inn_n)
    drain_stub $name $track(m1d_n)
}

# Output sink MS around its mirror diode MND1, one gate bar for all three
multi MSa 1
multi MSb 1
single MND1
hwire m1 $dev(MSa,gate) [col MSa 0] [col MSb end] 0.23
via 1 [col MND1 0] $dev(MND1,gate)
vwire m2 [col MND1 0] $dev(MND1,gate) $dev(MND1,drain) 0.26
drain_stub MND1 $track(ns_n)
drain_stub MSa $track(out_n)
drain_stub MSb $track(out_n)

# Clamps, slew device and enable inverter nfet
foreach name {MKNS MKSL MSR MKNB MENN} {
    single $name
}
foreach name {MKNS MKSL MKNB} {
    gate_stub $name $track(enb_n)
}
drain_stub MKNS $track(ns_n)
drain_stub MKSL $track(slew_n)
drain_stub MKNB $track(nb_n)
gate_stub MSR $track(slew_n)
drain_stub MSR $track(tail1)
gate_stub MENN $track(en_n)
drain_stub MENN $track(enb_n)

# NMOS bias mirror
foreach name {MND MT1 MT2 MNL} {
    multi $name 1
    gate_stub $name $track(nb_n)
}
diode MND
drain_stub MND $track(nb_n)
drain_stub MT1 $track(tail1)
drain_stub MT2 $track(tail2_n)
drain_stub MNL $track(slew_n)

# VA loads, interdigitated
foreach name {MD3a MD3b MD4a MD4b MX3 MX4} {
    single $name
}
foreach name {MD3a MD3b MD4a MD4b} {
    diode $name
}
foreach name {MD3a MD3b MX3} {
    drain_stub $name $track(fa_p)
}
foreach name {MD4a MD4b MX4} {
    drain_stub $name $track(fb_p)
}
gate_stub MX3 $track(fb_p)
gate_stub MX4 $track(fa_p)

# First-stage loads
single ML1
single ML2
diode ML2
gate_stub ML1 $track(m1d)
drain_stub ML1 $track(v1_p)
drain_stub ML2 $track(m1d)

# PMOS bias mirror, one gate bar on ib
foreach name {MBD MBN MT3} {
    multi $name 1
}
hwire m1 $dev(MBD,gate) [col MBD 0] [col MT3 end] 0.23
diode MBD
drain_stub MBD $track(ib)
drain_stub MBN $track(nb)
drain_stub MT3 $track(tail3_p)

# Enable inverter pfet, divider header, clamps
foreach name {MENP MSW MKIB MKV1} {
    single $name
}
gate_stub MENP $track(en)
drain_stub MENP $track(enb)
gate_stub MSW $track(enb)
drain_stub MSW $track(rtop)
gate_stub MKIB $track(en)
drain_stub MKIB $track(ib)
gate_stub MKV1 $track(en)
drain_stub MKV1 $track(v1_p)

# Feedforward pair MF1 MF2, common centroid, sources and well on tail3
foreach name {MF1a MF1b MF2a MF2b} {
    multi $name 1
}
foreach name {MF1a MF1b} {
    gate_stub $name $track(fb)
    drain_stub $name $track(ns)
}
foreach name {MF2a MF2b} {
    gate_stub $name $track(fa)
    drain_stub $name $track(slew)
}
set x_tail3 [expr {$dev(DF1,left) + 0.3}]
stack $x_tail3 $y_p2 1 2
stub $x_tail3 $y_p2 $track(tail3)

# Class-A device
multi MA 1
gate_stub MA $track(v1)
drain_stub MA $track(out)
set x_vdd_ma [expr {$dev(MA,left) + 0.3}]
stack $x_vdd_ma $y_p2 1 2
stub $x_vdd_ma $y_p2 $track(vdd_p)

# Miller capacitor, two MIM units above the class-A device
box values [u $x_devices] [u $y_cap] [u $x_devices] [u $y_cap]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC1 w 32 l 32 wmax 32 lmax 32
set x_cc2 [expr {$x_devices + 35.5}]
box values [u $x_cc2] [u $y_cap] [u $x_cc2] [u $y_cap]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC2 w 32 l 32 wmax 32 lmax 32

# Bottom plates to out on m3, top plates to v1 on m4 over the top edge
rect m3 [expr {$x_devices + 33.7}] [expr {$y_cap + 2.0}] [expr {$x_cc2 + 0.2}] [expr {$y_cap + 4.0}]
rect m3 [expr {$trunk(out) - 0.15}] [expr {$y_cap + 1.0}] [expr {$x_devices + 0.2}] [expr {$y_cap + 2.0}]
set x_cc1_plate [expr {$x_devices + 0.5}]
set x_cc2_plate [expr {$x_cc2 + 0.5}]
set y_plate_top [expr {$y_cap + 31.9}]
set y_bridge [expr {$y_cap + 33.4}]
rect m4 [expr {$x_cc1_plate}] [expr {$y_plate_top - 1.0}] [expr {$x_cc1_plate + 2.0}] [expr {$y_bridge + 0.5}]
rect m4 [expr {$x_cc2_plate}] [expr {$y_plate_top - 1.0}] [expr {$x_cc2_plate + 2.0}] [expr {$y_bridge + 0.5}]
rect m4 $x_cc1_plate [expr {$y_bridge - 0.5}] [expr {$x_cc2_plate + 2.0}] [expr {$y_bridge + 0.5}]
set y_v1_cap [expr {$y_cap + 20.0}]
rect m4 [expr {$trunk(v1) - 0.15}] [expr {$y_v1_cap - 0.5}] [expr {$x_cc1_plate + 1.0}] [expr {$y_v1_cap + 0.5}]
via 3 $trunk(v1) $y_v1_cap

# Cascode bias divider, twelve res_high_po units in series
set x_res [expr {max($x_end_p1, $x_end_p2) + 2.0}]
box values [u $x_res] [u $y_n1] [u $x_res] [u $y_n1]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RD w 0.35 l 43 nx 12 viagb 100 viagt 100
select cell RD
lassign [box values] rx1 ry1 rx2 ry2
select clear
set res_cx [expr {($rx1 + $rx2) * 0.0025}]
set res_cy [expr {($ry1 + $ry2) * 0.0025}]
set res_pitch 0.83
set res_end 22.5
proc res_x {k} {
    global res_cx res_pitch
    return [expr {$res_cx + ($k - 6.5) * $res_pitch}]
}

# Join the ends in a snake: odd units go down from their top end
for {set k 1} {$k < 12} {incr k} {
    set y [expr {$res_cy + (($k % 2) ? -$res_end : $res_end)}]
    hwire m1 $y [res_x $k] [res_x [expr {$k + 1}]] 0.36
}
vwire m1 [res_x 12] [expr {$res_cy + $res_end}] [expr {$ry2 * 0.005 - 0.265}] 0.25

# Divider taps: rtop at the top of unit 1, vcas below units 3 and 4
set x_rtop [res_x 1]
set y_rtop [expr {$res_cy + $res_end}]
stack $x_rtop $y_rtop 1 3
vwire m3 $x_rtop $y_rtop $track(rtop)
via 3 $x_rtop $track(rtop)
set x_vcas [expr {([res_x 3] + [res_x 4]) / 2.0}]
set y_vcas [expr {$res_cy - $res_end}]
stack $x_vcas $y_vcas 1 3
vwire m3 $x_vcas $y_vcas $track(vcas)
via 3 $x_vcas $track(vcas)

# Tracks

# Track from its trunk, or from its first point, to its last point
proc run {net track_y x_to {from_trunk 1}} {
    global trunk
    if {$from_trunk} {
        hwire m4 $track_y $trunk($net) $x_to 0.33
        via 3 $trunk($net) $track_y
    } else {
        hwire m4 $track_y [lindex $x_to 0] [lindex $x_to 1] 0.33
    }
}

run tail2 $track(tail2) [col M3b 1]
run c3 $track(c3) [list [col MC3a 1] [col M3b 0]] 0
run c4 $track(c4) [list [col MC4a 1] [col M4b 0]] 0
run fa $track(fa_n) [col MC3b 0]
run fb $track(fb_n) [col MC4b 0]
run vcas $track(vcas) [list [col MC3a 2] $x_vcas] 0
run inp $track(inp_n) [col M1b 2]
run inn $track(inn_n) [col M2b 2]
run tail1 $track(tail1_n) [col M1b 1]
run v1 $track(v1_n) [col M1b 0]
run m1d $track(m1d_n) [col M2b 0]

run out $track(out_n) [col MSb 0]
run ns $track(ns_n) [col MKNS 0]
run slew $track(slew_n) [col MNL 0]
run enb $track(enb_n) [col MENN 0]
run en $track(en_n) $dev(MENN,gate_x)
run nb $track(nb_n) [col MNL 2]
run tail1 $track(tail1) [col MT1 0]
run tail2 $track(tail2_n) [col MT2 0]

run fa $track(fa_p) [col MD3b 0]
run fb $track(fb_p) [col MD4b 0]
run m1d $track(m1d) [col ML2 0]
run v1 $track(v1_p) [col MKV1 0]
run ib $track(ib) [col MKIB 0]
run nb $track(nb) [col MBN 0]
run tail3 $track(tail3_p) [col MT3 0]
run en $track(en) $dev(MKV1,gate_x)
run enb $track(enb) $dev(MSW,gate_x)
run rtop $track(rtop) [list [col MSW 0] $x_rtop] 0

run vdd $track(vdd_p) $x_vdd_ma
run fa $track(fa) [col MF2b 2]
run fb $track(fb) [col MF1b 2]
run ns $track(ns) [col MF1b 0]
run slew $track(slew) [col MF2b 0]
run tail3 $track(tail3) $x_tail3
run v1 $track(v1) [col MA 2]
run out $track(out) [col MA 0]

# Supply rails: guard ring bottoms out to their trunks
proc rail {net y x_to} {
    global trunk
    hwire m1 $y $trunk($net) $x_to 0.23
    stack $trunk($net) $y 1 3
}
rail vss $y_n1 [expr {$x_devices + 0.2}]
rail vss $y_n2 [expr {$x_devices + 0.2}]
rail vdd $y_p1 [expr {$x_devices + 0.2}]
hwire m1 $y_n1 [expr {$x_end_n1 - 0.2}] [expr {$rx1 * 0.005 + 0.465}] 0.23

# Trunks
set reach [dict create]
foreach {name value} [array get track] {
    set net [regsub {_[np]$} $name ""]
    if {![info exists trunk($net)]} continue
    dict lappend reach $net $value
}
dict lappend reach vss $y_n1 $y_n2
dict lappend reach vdd $y_p1
dict lappend reach out [expr {$y_cap + 1.5}]
dict lappend reach v1 $y_v1_cap
dict for {net ys} $reach {
    vwire m3 $trunk($net) [tcl::mathfunc::min {*}$ys] [expr {[tcl::mathfunc::max {*}$ys] + 0.8}] 0.42
}
rect m3 [expr {$trunk(out) - 0.15}] $track(out) [expr {$trunk(out) + 0.15}] [expr {$y_cap + 2.0}]

# Labels

# Ports on their trunks, then the probed inner nets
set index 1
foreach net {inp inn out ib en vdd vss} {
    set y [expr {[lindex [lsort -real [dict get $reach $net]] 0] + 0.4}]
    box values [u [expr {$trunk($net) - 0.15}]] [u [expr {$y - 0.15}]] [u [expr {$trunk($net) + 0.15}]] [u [expr {$y + 0.15}]]
    label $net c metal3
    port make $index
    incr index
}
foreach net {ns fa fb} {
    set y [expr {[lindex [lsort -real [dict get $reach $net]] 0] + 0.4}]
    box values [u [expr {$trunk($net) - 0.15}]] [u [expr {$y - 0.15}]] [u [expr {$trunk($net) + 0.15}]] [u [expr {$y + 0.15}]]
    label $net c metal3
}

# Write
select top cell
puts "driver bounding box: [box values]"
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "wrote $gds_file"
quit -noprompt
