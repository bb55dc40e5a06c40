# Comparator layout from the kit's device generators (run by make layout)

# device sizes, as in the comparator schematic, with the banks below
# name {drain gate source bulk} type {size}; a capacitor is {top bottom}
set devices {
    clock_bn  {clock_b CLKC VSS VSS}          nmos {w 0.5 l 0.13}
    clock_bp  {clock_b CLKC VDDA VDDA}        pmos {w 1 l 0.13}
    clock_n   {clock clock_b VSS VSS}         nmos {w 1 l 0.13}
    clock_p   {clock clock_b VDDA VDDA}       pmos {w 2 l 0.13}
    tail      {tail clock VSS VSS}            nmos {w 1 l 1.3}
    input_p   {dip INP tail VSS}              nmos {w 80 l 0.4 ng 8}
    input_n   {din INN tail VSS}              nmos {w 80 l 0.4 ng 8}
    latch_np  {latch_n latch_p dip VSS}       nmos {w 4 l 0.6 ng 2}
    latch_nn  {latch_p latch_n din VSS}       nmos {w 4 l 0.6 ng 2}
    latch_pp  {latch_n latch_p VDDA VDDA}     pmos {w 2 l 0.4}
    latch_pn  {latch_p latch_n VDDA VDDA}     pmos {w 2 l 0.4}
    reset_lp  {latch_p clock VDDA VDDA}       pmos {w 0.5 l 0.13}
    reset_ln  {latch_n clock VDDA VDDA}       pmos {w 0.5 l 0.13}
    reset_dp  {dip clock VDDA VDDA}           pmos {w 1 l 0.13}
    reset_dn  {din clock VDDA VDDA}           pmos {w 1 l 0.13}
    cint_p    {dip VSS}                       cap  {w 8.9 l 8.9}
    cint_n    {din VSS}                       cap  {w 8.9 l 8.9}
    set_n     {set latch_n VSS VSS}           nmos {w 0.3 l 0.13}
    set_p     {set latch_n VDDA VDDA}         pmos {w 0.6 l 0.13}
    clear_n   {clear latch_p VSS VSS}         nmos {w 0.3 l 0.13}
    clear_p   {clear latch_p VDDA VDDA}       pmos {w 0.6 l 0.13}
    hold_pn1  {hold_p clear VSS VSS}          nmos {w 0.3 l 0.13}
    hold_pn2  {hold_p hold_n VSS VSS}         nmos {w 0.3 l 0.13}
    hold_pp1  {hold_pm clear VDDA VDDA}       pmos {w 1 l 0.13}
    hold_pp2  {hold_p hold_n hold_pm VDDA}    pmos {w 1 l 0.13}
    hold_nn1  {hold_n set VSS VSS}            nmos {w 0.3 l 0.13}
    hold_nn2  {hold_n hold_p VSS VSS}         nmos {w 0.3 l 0.13}
    hold_np1  {hold_nm set VDDA VDDA}         pmos {w 1 l 0.13}
    hold_np2  {hold_n hold_p hold_nm VDDA}    pmos {w 1 l 0.13}
    outp_n    {OUTP hold_n VSS VSS}           nmos {w 0.5 l 0.13}
    outp_p    {OUTP hold_n VDDA VDDA}         pmos {w 1 l 0.13}
    outn_n    {OUTN hold_p VSS VSS}           nmos {w 0.5 l 0.13}
    outn_p    {OUTN hold_p VDDA VDDA}         pmos {w 1 l 0.13}
}

# trim code buffers and the two banks, one entry a bit
set bank_caps {
    0 {w 1.335 l 1.445}
    1 {w 1.815 l 2.015}
    2 {w 2.485 l 2.72}
    3 {w 3.485 l 3.76}
    4 {w 4.46 l 5.695}
    5 {w 6.75 l 7.415}
}
set bank_switch_width {0 0.15 1 0.15 2 0.15 3 0.15 4 0.3 5 0.6}
foreach {bit size} $bank_caps {
    set sw [dict get $bank_switch_width $bit]
    lappend devices \
        trim_b${bit}n [list trim_b$bit TRIM$bit VSS VSS] nmos {w 0.3 l 0.3} \
        trim_b${bit}p [list trim_b$bit TRIM$bit VDDA VDDA] pmos {w 0.3 l 0.3} \
        trim_t${bit}n [list trim_t$bit trim_b$bit VSS VSS] nmos {w 0.3 l 0.3} \
        trim_t${bit}p [list trim_t$bit trim_b$bit VDDA VDDA] pmos {w 0.3 l 0.3}
    foreach side {p n} code [list trim_t$bit trim_b$bit] {
        lappend devices \
            bank_c$side$bit [list di$side bank_$side$bit] cap $size \
            bank_s$side$bit [list bank_$side$bit $code VSS VSS] nmos [list w $sw l 0.13] \
            bank_r$side$bit [list bank_$side$bit clock precharge_$side$bit VDDA] pmos {w 0.15 l 0.13} \
            bank_e$side$bit [list precharge_$side$bit $code VDDA VDDA] pmos {w 0.15 l 0.13}
    }
}

# Main row, from the centre outwards: Di+ half to the left, Di- half
# mirrored to the right. The banks sit next to the latch to keep Di short.
# A gap leaves room for the risers of the Di strap (drop) and of the
# integrating capacitor's ground (tie).
set row_p {clock_bn clock_bp tail latch_np latch_pp reset_ln reset_dp set_n set_p {gap 4 drop}}
set row_n {clock_n clock_p {gap 3.06} latch_nn latch_pn reset_lp reset_dn clear_n clear_p {gap 4 drop}}
foreach bit {0 1 2 3 4 5} {
    lappend row_p bank_sp$bit bank_rp$bit bank_ep$bit
    lappend row_n bank_sn$bit bank_rn$bit bank_en$bit
}
lappend row_p {gap 3 tie} hold_nn1 hold_nn2 hold_np1 hold_np2 outp_n outp_p
lappend row_n {gap 3 tie} hold_pn1 hold_pn2 hold_pp1 hold_pp2 outn_n outn_p
foreach bit {0 1 2 3 4 5} {
    lappend row_p trim_t${bit}n trim_t${bit}p
    lappend row_n trim_b${bit}n trim_b${bit}p
}

# Channel tracks under the main row, top down; nets on one track never
# overlap. The latch nodes run between static trim lines with a free track on
# either side, because a clock or SR latch line beside one of them kicks it
# at every decision and shows up as several mV of offset.
set tracks {
    {tail precharge_p0 precharge_p1 precharge_p2 precharge_p3 precharge_p4 precharge_p5
     precharge_n0 precharge_n1 precharge_n2 precharge_n3 precharge_n4 precharge_n5 hold_nm hold_pm}
    {CLKC set clear OUTP OUTN}
    {trim_t0 TRIM0} {trim_t1 TRIM1} {trim_t2 TRIM2} {trim_t3 TRIM3} {trim_t4 TRIM4} {trim_t5 TRIM5}
    trim_b0 trim_b1 trim_b2 {} latch_n {} {} latch_p {} trim_b3 trim_b4 trim_b5
    clock clock_b hold_n hold_p {INP INN} VDDA {} {dip din} {} VSS
}

# local tracks between the two rows of the input pair, bottom up: the lower
# row reaches up to its own tracks and the shared ones, the upper row down
set pair_tracks {{low dip} {} {low din} {low INP} {low INN} {both tail} {both VSS}
    {high dip} {} {high din} {high INP} {high INN}}

# Input pair, common centroid: A is input_p and B is input_n, each split in
# four pieces of two fingers, with a dummy at each row end. The drain of a
# piece is its inner strip, away from the guard ring, and its strips go up to
# Metal2 only at the channel end, to keep Di light.
set pair_rows {{dummy A B B A dummy} {dummy B A A B dummy}}

set ports {INP INN CLKC OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDDA VSS}
set probes {dip din tail}

set track_pitch 0.5
set device_gap 0.8

# drawing helpers
proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Terminal geometry of the kit's MOS generator with a guard ring. The
# dogbone of a 0.15 um finger moves the contacts 0.03 um out and the gate
# contact down. A narrow, short device gets its gate contacts 0.15 um
# further out, because the generator's own spacing puts the gate via within
# 0.22 um of the source and drain vias there (V1.b).
proc narrow {w l nf} { return [expr {$w < 0.58 && $l < 0.42}] }

proc mos_geometry {w l nf} {
    set dog [expr {$w < 0.3 ? 1 : 0}]
    set pitch [expr {$l + 0.38 + 0.06 * $dog}]
    set contact [expr {[narrow $w $l $nf] ? 0.37 : 0.22}]
    set gate_y [expr {$w / 2.0 + $contact + ($dog && $l < 0.3 ? (0.3 - $w) / 2.0 : 0)}]
    set ring_x [expr {$nf * $pitch / 2.0 + 0.51}]
    set ring_y [expr {$gate_y + 0.37}]
    return [list $pitch $gate_y $ring_x $ring_y]
}

proc mos_size {type w l nf} {
    lassign [mos_geometry $w $l $nf] pitch gate_y ring_x ring_y
    set margin [expr {$type eq "pmos" ? 0.46 : 0.18}]
    return [list [expr {$ring_x + $margin}] [expr {$ring_y + $margin}]]
}

# Every terminal gets a vertical stub down to its net's track: gates and
# bulk on Metal3, source and drain on Metal5, so that the two never meet.
set stubs {}
set bank_x {}
proc stub {net layer x top channel} {
    global stubs bank_x
    if {[string match bank_* $net]} {
        dict lappend bank_x $net [list $x $top]
        return
    }
    lappend stubs [list $net $layer $x $top $channel]
}

proc track_of {net channel} {
    global tracks pair_tracks track_pitch local_y
    if {$channel ne "main"} {
        set index 0
        foreach entry $pair_tracks {
            lassign $entry part name
            if {$name eq $net && ($part eq $channel || $part eq "both")} {
                return [list local $index [expr {$local_y + $track_pitch * $index}]]
            }
            incr index
        }
        error "net $net has no $channel track"
    }
    set index 0
    foreach group $tracks {
        if {[lsearch -exact $group $net] >= 0} {
            return [list main $index [expr {-1.0 - $track_pitch * $index}]]
        }
        incr index
    }
    error "net $net has no track"
}

proc mos {name type w l nf xc yc flip terminals {toward -1} {channel main} {inner_drain 0}} {
    lassign $terminals drain gate source bulk
    lassign [mos_geometry $w $l $nf] pitch gate_y ring_x ring_y
    set s $toward
    box values [snap [expr {$xc - $ring_x}]]um [snap [expr {$yc - $ring_y}]]um \
        [snap [expr {$xc - $ring_x}]]um [snap [expr {$yc - $ring_y}]]um
    set narrow [narrow $w $l $nf]
    set options [expr {$narrow ? {gate_to_polycont 0.37} : {}}]
    if {$inner_drain} { lappend options viasrc 0 viadrn 0 }
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 full_metal 1 doports 0 {*}$options
    if {$flip < 0} {
        select cell $name
        sideways
        select clear
    }

    # source and drain: a via stack on each strip, at the channel end of a
    # long strip to keep the Metal5 stubs short; the strips under 1 um grown
    # outwards to the minimum Metal1 and Metal2 area
    set y [expr {$w > 1.5 ? $yc + $s * ($w / 2.0 - 0.4) : $yc}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + $flip * ($i - $nf / 2.0) * $pitch}]
        if {$w < 1.0 && $nf == 1} {
            set out [expr {$x < $xc ? -1 : 1}]
            rect metal1 [expr {$x - $out * 0.13}] [expr {$y - 0.15}] [expr {$x + $out * 0.22}] [expr {$y + 0.15}]
            rect metal2 [expr {$x - $out * 0.1}] [expr {$y - 0.145}] [expr {$x + $out * 0.45}] [expr {$y + 0.145}]
        }
        if {$inner_drain} {
            square via1 $x $y 0.1
            rect metal2 [expr {$x - 0.1}] [expr {$y + $s * 0.145}] [expr {$x + 0.1}] [expr {$y - $s * 0.62}]
        }
        foreach layer {via2 via3 via4} { square $layer $x $y 0.1 }
        foreach layer {metal3 metal4} {
            rect $layer [expr {$x - 0.1}] [expr {$y + $s * 0.145}] [expr {$x + 0.1}] [expr {$y - $s * 0.62}]
        }
        stub [expr {$i % 2 != $inner_drain ? $source : $drain}] metal5 $x [expr {$y - $s * 0.145}] $channel
        if {$i == 0} { uplevel #0 [list dict set drain_x $name $x] }
    }

    # gates: the contact on the channel side, extended on Metal2 clear of the
    # strips; the other contact is only grown to the minimum Metal2 area
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$xc + $flip * ($i + 0.5 - $nf / 2.0) * $pitch}]
        set y [expr {$yc + $s * $gate_y}]
        rect metal2 [expr {$x - 0.1}] [expr {$y + $s * 0.6}] [expr {$x + 0.1}] [expr {$y + $s * 0.1}]
        rect via2 [expr {$x - 0.1}] [expr {$y + $s * 0.4}] [expr {$x + 0.1}] [expr {$y + $s * 0.2}]
        stub $gate metal3 $x [expr {$y + $s * 0.155}] $channel
        set y [expr {$yc - $s * $gate_y}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - $s * 0.6}] [expr {$x + 0.1}] [expr {$y - $s * 0.1}]
    }

    # bulk: a via stack on the guard ring's corner
    set x [expr {$xc - $flip * $ring_x}]
    set y [expr {$yc + $s * $ring_y}]
    square metal1 $x $y 0.15
    rect metal2 [expr {$x - 0.1}] [expr {$y - $s * 0.145}] [expr {$x + 0.1}] [expr {$y + $s * 0.6}]
    square via1 $x $y 0.1
    square via2 $x $y 0.1
    stub $bulk metal3 $x [expr {$y - $s * 0.145}] $channel
}

proc device_info {name} {
    global devices
    foreach {key terminals type size} $devices {
        if {$key eq $name} { return [list $terminals $type $size] }
    }
    error "no device $name"
}

# set-up
cellname create comparator
load comparator
box values 0 0 0 0

# main row, bottom edge on y = 0
lassign [device_info input_p] terminals type size
set pair_l [dict get $size l]
set pair_w [expr {[dict get $size w] / double([dict get $size ng])}]
set pair_nf [expr {[dict get $size ng] / 4}]
set half_pair 0
foreach kind [lindex $pair_rows 0] {
    set nf [expr {$kind eq "dummy" ? 1 : $pair_nf}]
    set half_pair [expr {$half_pair + 2 * [lindex [mos_size nmos $pair_w $pair_l $nf] 0] + $device_gap}]
}
set half_pair [expr {$half_pair / 2.0}]
set riser_gap 2.0
set placed {}
set drain_x {}
set gap_x {}
foreach side {-1 1} row [list $row_p $row_n] {
    set cursor [expr {$half_pair + $riser_gap}]
    foreach entry $row {
        if {[lindex $entry 0] eq "gap"} {
            set cursor [expr {$cursor + [lindex $entry 1]}]
            dict set gap_x $side [lindex $entry 2] [expr {$side * ($cursor - [lindex $entry 1] / 2.0)}]
            continue
        }
        lassign [device_info $entry] terminals type size
        set nf [expr {[dict exists $size ng] ? [dict get $size ng] : 1}]
        set w [expr {[dict get $size w] / double($nf)}]
        set l [dict get $size l]
        lassign [mos_size $type $w $l $nf] half_width half_height
        set xc [expr {$side * ($cursor + $half_width)}]
        mos $entry $type $w $l $nf $xc $half_height $side $terminals
        dict set placed $entry $xc
        set cursor [expr {$cursor + 2 * $half_width + $device_gap}]
    }
}

# input pair: two rows with the local channel between them
set row_height [expr {2 * [lindex [mos_size nmos $pair_w $pair_l $pair_nf] 1]}]
set local_y [expr {$row_height + 0.9}]
set row2_y [expr {$local_y + $track_pitch * ([llength $pair_tracks] - 1) + 1.0}]
set count {A 0 B 0 dummy 0}
foreach kinds $pair_rows y0 [list 0 $row2_y] toward {1 -1} channel {low high} {
    set cursor [expr {-$half_pair + $device_gap / 2.0}]
    foreach kind $kinds {
        dict incr count $kind
        set nf [expr {$kind eq "dummy" ? 1 : $pair_nf}]
        switch $kind {
            A { set name input_p_[dict get $count A]; set terminals {dip INP tail VSS} }
            B { set name input_n_[dict get $count B]; set terminals {din INN tail VSS} }
            default { set name dummy_[dict get $count dummy]; set terminals {VSS VSS VSS VSS} }
        }
        lassign [mos_size nmos $pair_w $pair_l $nf] half_width half_height
        set xc [expr {$cursor + $half_width}]
        mos $name nmos $pair_w $pair_l $nf $xc [expr {$y0 + $half_height}] [expr {$xc < 0 ? 1 : -1}] $terminals \
            $toward $channel 1
        set cursor [expr {$cursor + 2 * $half_width + $device_gap}]
    }
}

# risers from the local channel down to the main channel, mirrored
foreach side {-1 1} {
    set near [expr {$side * ($half_pair + 0.7)}]
    set far [expr {$side * ($half_pair + 1.3)}]
    foreach {net layer x} [list [expr {$side < 0 ? "dip" : "din"}] metal5 $near \
            [expr {$side < 0 ? "INP" : "INN"}] metal3 $near tail metal5 $far VSS metal3 $far] {
        set top [lindex [track_of $net high] 2]
        stub $net $layer $x [expr {$top + 0.145}] low
        stub $net $layer $x [expr {$top + 0.145}] high
        stub $net $layer $x [expr {$top + 0.145}] main
    }
}

# Capacitors above the row, each bank capacitor over the drains of its
# switch and reset devices, which reach it on Metal5 with no track.
set cap_bottom 4.5
proc cap {name w l xc bottom} {
    set half_width [expr {$w / 2.0 + 0.6}]
    set height [expr {$l + 1.2}]
    box values [snap [expr {$xc - $half_width}]]um [snap $bottom]um [snap [expr {$xc - $half_width}]]um [snap $bottom]um
    magic::gencell sg13g2::cap_cmim $name w $w l $l wmin 1.14 lmin 1.14 doports 0

    # The generator leaves a MIM under 1.6 um without a Vmim, so we add the
    # smallest top plate contact that fits.
    if {$w < 1.6 || $l < 1.6} {
        square mimcc $xc [expr {$bottom + $height / 2.0}] 0.57
    }
    return [list [expr {$xc - $half_width}] [expr {$xc + $half_width}]]
}
foreach side {-1 1} s {p n} {
    set span {}
    foreach {bit size} $bank_caps {
        set drains [dict get $bank_x bank_$s$bit]
        set x [snap [expr {([lindex $drains 0 0] + [lindex $drains 1 0]) / 2.0}]]
        lappend span {*}[cap bank_c$s$bit [dict get $size w] [dict get $size l] $x $cap_bottom]
        foreach drain $drains {
            lassign $drain x top
            rect metal5 [expr {$x - 0.1}] [expr {$top - 0.29}] [expr {$x + 0.1}] [expr {$cap_bottom + 0.4}]
        }
        set ends [lsort -real [list [lindex $drains 0 0] [lindex $drains 1 0]]]
        rect metal5 [expr {[lindex $ends 0] - 0.1}] $cap_bottom [expr {[lindex $ends 1] + 0.1}] [expr {$cap_bottom + 0.4}]
    }
    lassign [device_info cint_$s] terminals type size
    set x [dict get $gap_x $side tie]
    set half_width [expr {[dict get $size w] / 2.0 + 0.6}]
    lappend span {*}[cap cint_$s [dict get $size w] [dict get $size l] \
        [snap [expr {$x + $side * ($half_width - 1.0)}]] $cap_bottom]
    stub VSS metal5 $x [expr {$cap_bottom + 0.5}] main

    # Di strap on TopMetal1 over every top plate, down to Metal5 in the gap
    set mim_bottom [expr {$cap_bottom + 0.6}]
    set x [dict get $gap_x $side drop]
    lappend span [expr {$x - 1.0}] [expr {$x + 1.0}]
    set low [tcl::mathfunc::min {*}$span]
    set high [tcl::mathfunc::max {*}$span]
    rect metal6 $low [expr {$mim_bottom + 0.18}] $high [expr {$mim_bottom + 1.82}]
    square via5 $x [expr {$mim_bottom + 1.0}] 0.31
    stub di$s metal5 $x [expr {$mim_bottom + 1.0}] main
}

# stubs and tracks
set spans {}
foreach item $stubs {
    lassign $item net layer x top channel
    lassign [track_of $net $channel] channel index y
    rect $layer [expr {$x - 0.1}] [expr {min($top, $y - 0.145)}] [expr {$x + 0.1}] [expr {max($top, $y + 0.145)}]
    square [expr {$layer eq "metal3" ? "via3" : "via4"}] $x $y 0.1
    set key [list $channel $index $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}] $y]
    } else {
        dict set spans $key [list $x $x $y]
    }
}

# A net alone on its part of a track is checked here, because two nets that
# overlap on one track would short without any other sign.
dict for {key span} $spans {
    lassign $key channel index net
    lassign $span low high y
    set short [expr {max(0.0, (0.8 - ($high - $low)) / 2.0)}]
    set low [expr {$low - $short}]
    set high [expr {$high + $short}]
    dict for {other other_span} $spans {
        if {[lrange $other 0 1] ne [lrange $key 0 1] || [lindex $other 2] eq $net} continue
        lassign $other_span other_low other_high
        if {$other_low < $high + 0.8 && $low < $other_high + 0.8} {
            error "$net and [lindex $other 2] overlap on $channel track $index"
        }
    }
    rect metal4 [expr {$low - 0.15}] [expr {$y - 0.1}] [expr {$high + 0.15}] [expr {$y + 0.1}]
}

# ports and probed nets, labelled on their main track
set index 0
foreach net [concat $ports $probes] {
    lassign [dict get $spans [list main [lindex [track_of $net main] 1] $net]] low high y
    box values [snap [expr {$low - 0.14}]]um [snap $y]um [snap [expr {$low - 0.14}]]um [snap $y]um
    label $net c metal4
    if {[lsearch $ports $net] >= 0} {
        port make [incr index]
    }
}

# output
select top cell
save comparator
gds write comparator.gds
quit -noprompt
