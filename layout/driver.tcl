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

# Via area with the kit's cut array, between two corners
proc via_area {level x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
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
proc mos {name model w l nf x0 y0 {top_only 0}} {
    global dev
    box values [u $x0] [u $y0] [u $x0] [u $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        topc 1 botc [expr {!$top_only}] guard 1 viagb 100 full_metal 1
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set cx [expr {($bx1 + $bx2) * 0.0025}]
    set cy [expr {($by1 + $by2) * 0.0025}]
    # Without the bottom contact row the cell is shorter below the device
    if {$top_only} {
        set cy [expr {$cy - ([string match pfet* $model] ? 0.35 : 0.31) / 2.0}]
    }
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
# A strip is drawn without its bottom gate contacts, so its sources can drop to the ring in m1.
# Rings are never shared, because Magic refuses contacts that partly overlap across cells.
proc row {x0 y0 devices} {
    set x $x0
    foreach spec $devices {
        lassign $spec name model w l nf kind
        set width [mos $name $model $w $l $nf $x $y0 [expr {$kind eq "strip"}]]
        set x [expr {$x + $width + 0.5}]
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


# Strips: the fingers of a matched group share one diffusion, and each
# drain column is wired to its own device

proc finger {name k} {
    return [expr {([col $name $k] + [col $name [expr {$k + 1}]]) / 2.0}]
}

# Drop the source columns straight to the ring in m1
proc strip_sources {name parity} {
    global dev
    for {set j $parity} {$j <= $dev($name,nf)} {incr j 2} {
        vwire m1 [col $name $j] $dev($name,ring) $dev($name,cy) 0.23
    }
}

# Join the top gate contacts of fingers first to last
proc gate_bar {name first last} {
    global dev
    hwire m1 $dev($name,gate) [expr {[finger $name $first] - 0.1}] [expr {[finger $name $last] + 0.1}] 0.23
}

# Drain column down to an m2 pad
proc tap {name j {y ""}} {
    global dev
    if {$y eq ""} {
        set y $dev($name,cy)
    }
    via 1 [col $name $j] $y
}

# Diode: drain column over to finger k in m2, then up to its gate contact
proc tie {name j k {y ""}} {
    global dev
    if {$y eq ""} {
        set y $dev($name,cy)
    }
    set x [finger $name $k]
    tap $name $j $y
    hwire m2 $y [col $name $j] $x 0.36
    vwire m2 $x $y $dev($name,gate) 0.26
    via 1 $x $dev($name,gate)
}

# Gate bar up to a track from above source column j
proc bar_stub {name j track} {
    global dev
    via 1 [col $name $j] $dev($name,gate)
    stub [col $name $j] $dev($name,gate) $track
}

# Drain columns to the tracks of their nets
proc column_stubs {name columns track} {
    global dev
    foreach j $columns {
        tap $name $j
        stub [col $name $j] $dev($name,cy) $track
    }
}

# Floorplan

# Trunks on m3 in the left corridor, one per net, out nearest the devices
# fa and fb swing in antiphase, so they keep v1 between them here and quiet nets
# between them in every row. Their coupling counts twice in the feedforward pole.
# The supply and output trunks are wide for the output stage's current.
set trunk_nets {vss vdd en enb ib nb inp inn tail1 tail2 tail3 m1d slew fa v1 fb out}
set trunk_width [dict create vss 1.2 vdd 1.2 out 1.2]
set x 0.4
foreach net $trunk_nets {
    set width [expr {[dict exists $trunk_width $net] ? [dict get $trunk_width $net] : 0.42}]
    set trunk($net) [expr {$x + $width / 2.0}]
    set trunk($net,width) $width
    set x [expr {$x + $width + 0.38}]
}
set x_devices [expr {$x + 2.0}]

# Row bases (guard ring centre lines), bottom to top: bias, input, pfet and
# output rows. The input, pfet and output rows hold the feedforward path and
# stand next to one another, so that fa, fb and ns stay short.
set y_bias 0.0
set y_input 6.0
set y_pfet 19.57
set y_out 28.03
set y_cap 41.5

proc tracks {base nets} {
    global track
    set y $base
    foreach net $nets {
        set track($net) $y
        set y [expr {$y + 0.8}]
    }
}

# Bias row: nfet mirror strip, clamps, slew device, enable inverter nfet
# Fingers of 0.765 um give MND, MT1, MT2 and MNL 13, 10, 13 and 14 equal
# fingers, within 1% of their sizes. The strip's end columns carry one finger.
set x_end_bias [row $x_devices $y_bias {
    {DN9 nfet_01v8 0.765 1 1}
    {NMIR nfet_01v8 0.765 1 50 strip}
    {DN10 nfet_01v8 0.765 1 1}
    {MKSL nfet_01v8 1 0.5 1}
    {MSR nfet_01v8 0.42 6 1}
    {MKNB nfet_01v8 1 0.5 1}
    {MENN nfet_01v8 0.5 0.5 1}
}]

# Input row: cascodes, VA pair, first-stage pair
set x_end_input [row $x_devices $y_input {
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

# Pfet row on vdd: VA load strip, first-stage load strip, pfet mirror strip, switches
set x_end_pfet [row $x_devices $y_pfet {
    {DP1 pfet_01v8_lvt 0.5 1 1}
    {VA pfet_01v8_lvt 0.5 1 12 strip}
    {DP2 pfet_01v8_lvt 0.5 1 1}
    {DP3 pfet_01v8_lvt 0.6 2 1}
    {ML pfet_01v8_lvt 0.6 2 4 strip}
    {DP4 pfet_01v8_lvt 0.6 2 1}
    {DP5 pfet_01v8 4 1 1}
    {PMIR pfet_01v8 4 1 16 strip}
    {DP6 pfet_01v8 4 1 1}
    {MENP pfet_01v8 1 0.5 1}
    {MSW pfet_01v8 2 0.5 1}
    {MKIB pfet_01v8 1 0.5 1}
    {MKV1 pfet_01v8 4 0.15 1}
}]

# Output row: feedforward pair in its own well on tail3, the sink strip with
# its mirror diode, the ns clamp, then the ns bias source and the class-A device
set x_end_mf [row $x_devices $y_out {
    {DF1 pfet_01v8_lvt 5 0.5 1}
    {MF1a pfet_01v8_lvt 5 0.5 2}
    {MF2a pfet_01v8_lvt 5 0.5 2}
    {MF2b pfet_01v8_lvt 5 0.5 2}
    {MF1b pfet_01v8_lvt 5 0.5 2}
    {DF2 pfet_01v8_lvt 5 0.5 1}
}]
set x_end_sink [row [expr {$x_end_mf + 1.0}] $y_out {
    {DN7 nfet_01v8 1 0.5 1}
    {MS nfet_01v8 1 0.5 26 strip}
    {DN8 nfet_01v8 1 0.5 1}
    {MKNS nfet_01v8 2 0.15 1}
}]
set x_ma [expr {$x_end_sink + 2.0}]
set x_end_out [row $x_ma $y_out {
    {MBS pfet_01v8 2 1 1}
    {MA pfet_01v8 10 0.5 40}
}]
well {DP1 VA DP2 DP3 ML DP4 DP5 PMIR DP6 MENP MSW MKIB MKV1}
well {DF1 MF1a MF2a MF2b MF1b DF2}
well {MBS MA}

tracks [expr {$y_bias + 0.5}] {nb_b tail1_b tail2_b slew_b enb_b en_b}
tracks [expr {$y_input + 1.0}] {fa_n c3 tail2 vcas c4 fb_n inp_n inn_n tail1_n v1_n m1d_n}
tracks [expr {$y_pfet + 0.36}] {fa_p ib nb tail3_p fb_p m1d v1_p en enb rtop}
tracks [expr {$y_out + 2.6}] {fa tail3 fb ns slew enb_f v1 vss_f ib_f}

# Output and supply tracks of the class-A device, over its drain and source straps
set y_ma_drain [expr {$dev(MA,cy) + $dev(MA,w) / 2.0 - 0.6}]
set y_ma_source [expr {$dev(MA,cy) - $dev(MA,w) / 2.0 + 0.6}]
set track(out) $y_ma_drain
set track(vdd_f) $y_ma_source

# Hookups

# Dummies
foreach name {DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DP1 DP2 DP3 DP4 DP5 DP6 DF1 DF2} {
    dummy $name
}

# Nfet mirror strip, one gate bar on nb
# Drain columns from the left: MND alone at the left end, then MNL, MND, MT1
# and MT2 in turn, and MT2 alone at the right end.
set nmir_drains {nb slew nb tail1 tail2 slew nb tail1 tail2 slew nb tail1 tail2 slew nb tail1 tail2 slew nb tail1 tail2 slew nb tail2 slew tail2}
strip_sources NMIR 1
gate_bar NMIR 0 49
bar_stub NMIR 1 $track(nb_b)
set j 0
foreach net $nmir_drains {
    if {$net eq "nb"} {
        tie NMIR $j [expr {max($j - 1, 0)}]
    } else {
        column_stubs NMIR $j $track(${net}_b)
    }
    incr j 2
}

# Clamps, slew device and enable inverter nfet
foreach name {MKSL MSR MKNB MENN} {
    single $name
}
foreach name {MKSL MKNB} {
    gate_stub $name $track(enb_b)
}
drain_stub MKSL $track(slew_b)
drain_stub MKNB $track(nb_b)
gate_stub MSR $track(slew_b)
drain_stub MSR $track(tail1_b)
gate_stub MENN $track(en_b)
drain_stub MENN $track(enb_b)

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

# VA load strip, common centroid: MX3 MD4 MX4 MD3 MD3 MD4 MD4 MD3 MD3 MX4 MD4 MX3
# Drain columns alternate between fa and fb. The gate bars are cut between
# fingers on fa and on fb, and each bar is tied to a drain of its own net.
strip_sources VA 1
foreach {first last} {0 1 2 4 5 6 7 9 10 11} {
    gate_bar VA $first $last
}
foreach {j k} {2 1 4 3 6 5 8 7 10 10} {
    tie VA $j $k
}
column_stubs VA {0 4 8 12} $track(fa_p)
column_stubs VA {2 6 10} $track(fb_p)

# First-stage load strip, common centroid: ML1 ML2 ML2 ML1 on one gate bar
strip_sources ML 1
gate_bar ML 0 3
tie ML 2 1
column_stubs ML 2 $track(m1d)
column_stubs ML {0 4} $track(v1_p)

# Pfet mirror strip, one gate bar on ib
# Drain columns: MBD alone at the left end, MT3 MBN MBD MT3 MBD MBN MT3, and
# MBN alone at the right end, for five, five and six fingers.
strip_sources PMIR 1
gate_bar PMIR 0 15
bar_stub PMIR 1 $track(ib)
foreach {j k} {0 0 6 5 10 9} {
    tie PMIR $j $k
}
column_stubs PMIR {4 12 16} $track(nb)
column_stubs PMIR {2 8 14} $track(tail3_p)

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
stack $x_tail3 $y_out 1 2
stub $x_tail3 $y_out $track(tail3)

# Sink strip MS with its mirror diode MND1 on the two middle fingers
# The out strap runs below the diode's tie, so both fit on the 1 um fingers.
strip_sources MS 0
gate_bar MS 0 25
set y_ms_out [expr {$dev(MS,cy) - 0.25}]
tie MS 13 13 [expr {$dev(MS,cy) + 0.27}]
for {set j 1} {$j <= 25} {incr j 2} {
    if {$j != 13} {
        tap MS $j $y_ms_out
    }
}
hwire m2 $y_ms_out [col MS 1] [col MS 25] 0.26
foreach j {1 5 9 17 21 25} {
    stub [col MS $j] $y_ms_out $track(out)
}
bar_stub MS 10 $track(ns)
set x_vss_sink [expr {$dev(DN7,left) + 0.3}]
stack $x_vss_sink $y_out 1 2
stub $x_vss_sink $y_out $track(vss_f)

# ns clamp
single MKNS
gate_stub MKNS $track(enb_f)
drain_stub MKNS $track(ns)

# ns bias source, source and ring on vdd with the class-A device
single MBS
gate_stub MBS $track(ib_f)
drain_stub MBS $track(ns)

# Class-A device
# Drain and source straps are 1 um of m2 with a via column on every finger
# column. Every drain column rises to a 1.2 um out track in m4 above the
# drain strap, and every fourth source column to the vdd track, which also
# meets the guard ring at both ends.
gate MA [col MA 1]
stub [col MA 1] $dev(MA,gate) $track(v1)
for {set j 0} {$j <= 40} {incr j} {
    set x [col MA $j]
    set y [expr {$j % 2 ? $y_ma_source : $y_ma_drain}]
    via_area 1 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y + 0.45}]
    if {$j % 2 == 0 || $j % 4 == 3} {
        via_area 2 [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}]
        via_area 3 [expr {$x - 0.16}] [expr {$y - 0.4}] [expr {$x + 0.16}] [expr {$y + 0.4}]
    }
}
hwire m2 $y_ma_drain [col MA 0] [col MA 40] 1.0
hwire m2 $y_ma_source [col MA 1] [col MA 39] 1.0
for {set j 1} {$j <= 39} {incr j 2} {
    vwire m2 [col MA $j] $y_ma_source $dev(MA,ring) 0.26
    via 1 [col MA $j] $dev(MA,ring)
}
foreach x [list $dev(MA,left) $dev(MA,right)] {
    via_area 1 [expr {$x - 0.13}] [expr {$y_ma_source - 0.45}] [expr {$x + 0.13}] [expr {$y_ma_source + 0.45}]
    via_area 2 [expr {$x - 0.15}] [expr {$y_ma_source - 0.4}] [expr {$x + 0.15}] [expr {$y_ma_source + 0.4}]
    via_area 3 [expr {$x - 0.16}] [expr {$y_ma_source - 0.4}] [expr {$x + 0.16}] [expr {$y_ma_source + 0.4}]
}

# Miller capacitor, two MIM units above the class-A device
box values [u $x_devices] [u $y_cap] [u $x_devices] [u $y_cap]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC1 w 32 l 32 wmax 32 lmax 32
set x_cc2 [expr {$x_devices + 35.5}]
box values [u $x_cc2] [u $y_cap] [u $x_cc2] [u $y_cap]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC2 w 32 l 32 wmax 32 lmax 32

# Bottom plates to out on m3, top plates to v1 on m4 over the top edge
rect m3 [expr {$x_devices + 33.7}] [expr {$y_cap + 2.0}] [expr {$x_cc2 + 0.2}] [expr {$y_cap + 4.0}]
rect m3 [expr {$trunk(out) - 0.6}] [expr {$y_cap + 1.0}] [expr {$x_devices + 0.2}] [expr {$y_cap + 2.0}]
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
set x_res [expr {max($x_end_bias, $x_end_input, $x_end_pfet, $x_end_out) + 2.0}]
box values [u $x_res] [u $y_bias] [u $x_res] [u $y_bias]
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
proc run {net track_y x_to {from_trunk 1} {width 0.33}} {
    global trunk
    if {$from_trunk} {
        hwire m4 $track_y $trunk($net) $x_to $width
        if {$width > 0.5} {
            set half [expr {min($width, $trunk($net,width)) / 2.0 - 0.05}]
            via_area 3 [expr {$trunk($net) - $half}] [expr {$track_y - $half}] [expr {$trunk($net) + $half}] [expr {$track_y + $half}]
        } else {
            via 3 $trunk($net) $track_y
        }
    } else {
        hwire m4 $track_y [lindex $x_to 0] [lindex $x_to 1] $width
    }
}

run nb $track(nb_b) [col MKNB 0]
run tail1 $track(tail1_b) [col MSR 0]
run tail2 $track(tail2_b) [col NMIR 50]
run slew $track(slew_b) $dev(MSR,gate_x)
run enb $track(enb_b) [col MENN 0]
run en $track(en_b) $dev(MENN,gate_x)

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

run fa $track(fa_p) [col VA 12]
run fb $track(fb_p) [col VA 10]
run m1d $track(m1d) [col ML 2]
run v1 $track(v1_p) [col MKV1 0]
run ib $track(ib) [col MKIB 0]
run nb $track(nb) [col PMIR 16]
run tail3 $track(tail3_p) [col PMIR 14]
run en $track(en) $dev(MKV1,gate_x)
run enb $track(enb) $dev(MSW,gate_x)
run rtop $track(rtop) [list [col MSW 0] $x_rtop] 0

run fa $track(fa) [col MF2b 2]
run fb $track(fb) [col MF1b 2]
run ns $track(ns) [list [col MF1a 0] [col MBS 0]] 0
run slew $track(slew) [col MF2b 0]
run tail3 $track(tail3) $x_tail3
run enb $track(enb_f) $dev(MKNS,gate_x)
run ib $track(ib_f) $dev(MBS,gate_x)
run v1 $track(v1) [col MA 1]
run vss $track(vss_f) $x_vss_sink
run vdd $track(vdd_f) $dev(MA,right) 1 1.2
run out $track(out) [col MA 40] 1 1.2

# Supply rails: guard ring bottoms out to their trunks
proc rail {net y x_to} {
    global trunk
    hwire m1 $y $trunk($net) $x_to 0.23
    stack $trunk($net) $y 1 3
}
rail vss $y_bias [expr {$x_devices + 0.2}]
rail vss $y_input [expr {$x_devices + 0.2}]
rail vdd $y_pfet [expr {$x_devices + 0.2}]
hwire m1 $y_bias [expr {$x_end_bias - 0.2}] [expr {$rx1 * 0.005 + 0.465}] 0.23

# Trunks
set reach [dict create]
foreach {name value} [array get track] {
    set net [regsub {_[bnpf]$} $name ""]
    if {![info exists trunk($net)]} continue
    dict lappend reach $net $value
}
dict lappend reach vss $y_bias $y_input
dict lappend reach vdd $y_pfet
dict lappend reach out [expr {$y_cap + 1.5}]
dict lappend reach v1 $y_v1_cap
dict for {net ys} $reach {
    vwire m3 $trunk($net) [tcl::mathfunc::min {*}$ys] [expr {[tcl::mathfunc::max {*}$ys] + 0.8}] $trunk($net,width)
}

# Labels

# Ports on their trunks, then the probed inner nets
proc label_at {net x y layer} {
    box values [u [expr {$x - 0.15}]] [u [expr {$y - 0.15}]] [u [expr {$x + 0.15}]] [u [expr {$y + 0.15}]]
    label $net c $layer
}
set index 1
foreach net {inp inn out ib en vdd vss} {
    label_at $net $trunk($net) [expr {[lindex [lsort -real [dict get $reach $net]] 0] + 0.4}] metal3
    port make $index
    incr index
}
foreach net {fa fb} {
    label_at $net $trunk($net) [expr {[lindex [lsort -real [dict get $reach $net]] 0] + 0.4}] metal3
}
label_at ns [col MKNS 0] $track(ns) metal4

# Write
select top cell
puts "driver bounding box: [box values]"
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "wrote $gds_file"
quit -noprompt
