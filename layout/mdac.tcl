# HELPERS
proc um {v} {return [format %.3fum [expr {round($v * 200) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via {kind x y} {
    switch $kind {
        mcon {square m1 $x $y 0.32; square mcon $x $y 0.17}
        via1 {square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26}
        via2 {square m2 $x $y 0.37; square m3 $x $y 0.38; square via2 $x $y 0.28}
        via3 {square m3 $x $y 0.38; square m4 $x $y 0.38; square via3 $x $y 0.32}
    }
}

proc place {cell orient x y} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# Tracks are painted last, over the span of their landings.
proc land {bank net x from} {
    lassign $::track($bank,$net) layer y
    lappend ::span($bank,$net) $x
    via [dict get {m1,m2 via1 m3,m2 via2 m3,m4 via3} $layer,$from] $x $y
    return $y
}

# metal2 drop to a track, run on without vias to any heights in reach
proc drop {bank net x terms {reach {}}} {
    set ends [concat [land $bank $net $x m2] $terms $reach]
    foreach term $terms {
        via via1 $x $term
    }
    rect m2 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ends] \
        [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ends]
}

# DEVICES
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7.75 l 7.75]
foreach w {2 4} {
    set nfet($w) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $w l 0.15 topc 1 botc 0 viagr 100]
    set pfet($w) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w $w l 0.35 topc 0 botc 1 viagl 100]
}
load mdac

# FLOORPLAN
# Unit names: pair (a, b), side (p, n), role (s for Cs, f for Cf).
# Rows that touch couple about 30 aF from a unit's plate into its neighbour's bottom plate.
# Pair b's rows are placed so that each bottom plate touches as many units of the other pair's
# p side as of its n side, role by role, which mirror-image rows cannot give.
set grid {
    {ap_s ap_f an_f an_s}
    {bn_s bp_s bp_f bn_f}
    {bn_f bp_f bp_s bn_s}
    {an_s an_f ap_f ap_s}
}
set pitch_x 18.0          ;# unit plus its lane channel on the west
set pitch_y 9.4
set base(1) 0.0           ;# top dummy row, bank a above it
set base(-1) [expr {-5 * $pitch_y}]
set bank_x 6.2            ;# left edge of the first switch column
set riser_x -12.0         ;# risers run left of the array, clear of its lanes

# Channel tracks from the array outwards. Summing-node and bottom-plate tracks sit between
# static nets, because a moving neighbour along the bank couples 12 to 15 fF into them and
# that charge lands on the feedback capacitors. The order reads the same with p and n
# swapped, so that what couples into one side couples equally into the other.
set m3nets(1) {thp sbp outp cs_ap cf_ap refp bot_ap vdd sump vcmi sumn vss bot_an refn cf_an cs_an outn sbn}
set m3nets(-1) {sbp outp cs_bp cf_bp refp bot_bp vdd sump vcmi sumn vss bot_bn refn cf_bn cs_bn outn sbn thn}
set m1nets(1) {a_bot a_amp a_amp_b a_top a_top_b a_rp a_rp_b a_rn a_rn_b a_rz a_rz_b
    s_th s_th_b s_ota s_ota_b rst rst_b clr clr_b}
set m1nets(-1) {b_bot b_amp b_amp_b b_top b_top_b b_rp b_rp_b b_rn b_rn_b b_rz b_rz_b
    s_th s_th_b s_ota s_ota_b rst rst_b}

# The n side repeats the p side's column order rather than mirroring it, so that each
# summing-node drop has the same gate drop beside it on both sides. A vss strap (type shield)
# stands between each summing-node drop and the next column's drops, which otherwise add
# 0.1 fF beside Cf, and between the groups.
proc pair_columns {x} {
    string map [list @ $x] {
        {n 2 bot_@p vcmi @_bot}
        {n 2 bot_@p sump @_amp}
        {shield 1}
        {tg 2 cf_@p outp @_amp @_amp_b}
        {tg 2 cf_@p sbp @_top @_top_b}
        {tg 2 cs_@p sbp @_top @_top_b}
        {tg 2 cs_@p refp @_rp @_rp_b}
        {tg 2 cs_@p refn @_rn @_rn_b}
        {tg 2 cs_@p cs_@n @_rz @_rz_b}
        {shield 2}
        {n 2 bot_@n vcmi @_bot}
        {n 2 bot_@n sumn @_amp}
        {shield 1}
        {tg 2 cf_@n outn @_amp @_amp_b}
        {tg 2 cf_@n sbn @_top @_top_b}
        {tg 2 cs_@n sbn @_top @_top_b}
        {tg 2 cs_@n refp @_rn @_rn_b}
        {tg 2 cs_@n refn @_rp @_rp_b}
        {gap 2}
    }
}
# The reset switch couples its output into its sum node as a small capacitor beside Cf. A copy
# held off (shielded tg, type stg) couples the other output into the same sum node, so the
# two cancel for a differential residue. The pair faces sum drop to sum drop, so that each
# sees the other's output drop across the same gap.
set columns(1) [concat [pair_columns a] {
    {tg 4 thp sbp s_th s_th_b}
    {tg 4 outp sbp s_ota s_ota_b}
    {stg 2 outp sump rst rst_b}
    {stg 2 sump outn vss vdd}
    {tg 2 outp outn clr clr_b}
}]
set columns(-1) [concat [pair_columns b] {
    {tg 4 thn sbn s_th s_th_b}
    {tg 4 outn sbn s_ota s_ota_b}
    {stg 2 outn sumn rst rst_b}
    {stg 2 sumn outp vss vdd}
}]
set inverters(1) {a_top a_amp a_rp a_rn a_rz s_th s_ota rst clr}
set inverters(-1) {b_top b_amp b_rp b_rn b_rz}

# track heights
foreach dir {1 -1} {
    set t 0
    foreach net $m3nets($dir) {
        set track($dir,$net) [list m3 [expr {$base($dir) + $dir * (5.8 + 0.68 * $t)}]]
        incr t
    }
    set edge [expr {5.8 + 0.68 * ($t - 1) + 0.19}]

    # Gate-control tracks run between the metal3 channel and the bank, never under it.
    set t 0
    foreach net $m1nets($dir) {
        set track($dir,$net) [list m1 [expr {$base($dir) + $dir * ($edge + 0.46 + 0.46 * $t)}]]
        incr t
    }
    set channel($dir) [expr {$edge + 0.46 * ($t + 1)}]
}

# CAPACITOR ARRAY
# Rows and columns 0 and 5 are dummies with both plates on vss. Lanes in each channel
# hold the summing nodes, a vss shield, then the bottom plates, so that no summing-node
# lane runs beside a bottom-plate lane. Pair a lanes go up to bank a, pair b down.
for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 6} {incr j} {
        set x [expr {$j * $pitch_x}]
        set y [expr {-$i * $pitch_y}]
        place $unit 0 $x $y
        if {$i == 0 || $i == 5 || $j == 0 || $j == 5} {
            # dummy: top plate to the bottom-plate strip, plates joined in a ring
            rect m4 [expr {$x + 2.85}] [expr {$y - 1}] [expr {$x + 4.4}] [expr {$y + 1}]
            if {($i == 0 || $i == 5) && $j < 5} {
                rect m3 [expr {$x + 4.7}] [expr {$y - 1}] [expr {$x + $pitch_x - 4.7}] [expr {$y + 1}]
            }
            if {($j == 0 || $j == 5) && $i < 5} {
                rect m3 [expr {$x - 1}] [expr {$y - 4}] [expr {$x + 1}] [expr {$y - $pitch_y + 4}]
            }
            continue
        }
        set r [expr {$i - 1}]
        set name [lindex $grid $r [expr {$j - 1}]]
        set pair [string index $name 0]
        set side [string index $name 1]
        set dir [expr {$pair eq "a" ? 1 : -1}]

        # top plate to a metal3 tab
        rect m4 [expr {$x - 6.39}] [expr {$y + 1.01}] [expr {$x - 4.3}] [expr {$y + 1.39}]
        via via3 [expr {$x - 6.2}] [expr {$y + 1.2}]

        foreach net [list bot_$pair$side c[string index $name 3]_$pair$side] \
                start [list [expr {$x - 6.2}] [expr {$x - 4.7}]] \
                ytab [list [expr {$y + 1.2}] [expr {$y - 1.2}]] \
                slot [list [lindex {1 0 2 3} $r] [expr {5 + $r}]] {
            set lane [expr {$x - 7.0 - 0.7 * $slot}]
            rect m3 [expr {$lane - 0.19}] [expr {$ytab - 0.19}] $start [expr {$ytab + 0.19}]
            via via3 $lane $ytab
            set ytrack [land $dir $net $lane m4]
            lappend lanes $lane
            rect m4 [expr {$lane - 0.19}] $ytab [expr {$lane + 0.19}] $ytrack
        }
        if {$r == 0} {
            set shield [expr {$x - 7.0 - 0.7 * 4}]
            rect m4 [expr {$shield - 0.19}] $base(-1) [expr {$shield + 0.19}] $base(1)
            via via3 $shield $base(1)
            via via3 $shield $base(-1)
        }
    }
}

# dummy ring to vss
foreach dir {1 -1} {
    set ytrack [land $dir vss 2.25 m4]
    rect m4 2.06 $base($dir) 2.44 $ytrack
}

# SWITCH BANKS
# Devices are rotated so that the strips of an nfet and the pfet above it share two
# drops. The nfet gate drops on the right and the pfet gate on the left.

# Output drops of a shielded tg all run to the output track farther from the bank, so that the
# reset switch and its copy match whichever output each lands on. A vss strap between the two
# drops runs from the sum track past the pfet and ties to the bank's vss rail. The refn track
# runs on over the pair, between the outn track and the sum tracks, as vdd does on the outp
# side. A vss track there would run beside sumn and load it more than sump.
proc shielded {dir x0 near far near_terms far_terms yp yrail} {
    set reach [lindex $::track($dir,outp) 1]
    if {abs([lindex $::track($dir,outn) 1] - $yp) > abs($reach - $yp)} {
        set reach [lindex $::track($dir,outn) 1]
    }
    foreach net [list $near $far] x [list [expr {$x0 - 0.45}] [expr {$x0 + 0.45}]] \
            terms [list $near_terms $far_terms] {
        if {[string match out* $net]} {
            drop $dir $net $x $terms $reach
        } else {
            drop $dir $net $x $terms
            set sum [lindex $::track($dir,$net) 1]
        }
    }
    tie $x0 [list $yrail] [list [expr {$sum - 0.5 * $dir}] [expr {$yp + 0.6 * $dir}]]
    lappend ::span($dir,refn) [expr {$x0 + 1.0}]
}

# metal2 strap between vias to metal1, without a track
proc tie {x terms {reach {}}} {
    set ends [concat $terms $reach]
    foreach term $terms {
        via via1 $x $term
    }
    rect m2 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ends] \
        [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ends]
}

foreach dir {1 -1} {
    set orient [expr {$dir > 0 ? "90" : "90v"}]
    set yn [expr {$base($dir) + $dir * ($channel($dir) + 1.6)}]
    set yp [expr {$yn + 2.4 * $dir}]
    set yrail [expr {$yn - 0.79 * $dir}]
    set yvdd [expr {$yp + 0.89 * $dir}]
    set below [expr {[lindex $track($dir,sump) 1] - 0.5 * $dir}]
    set x $bank_x
    foreach column $columns($dir) {
        lassign $column type w near far gate gate_b
        if {$type eq "gap"} {
            set x [expr {$x + $w}]
            continue
        }
        if {$type eq "shield"} {
            tie [expr {$x + $w / 2.0}] [list $yrail] [list $below [expr {$yn + 0.6 * $dir}]]
            set x [expr {$x + $w}]
            continue
        }
        set half [expr {$w / 2.0 + 0.9}]
        set x0 [expr {$x + $half}]
        place $nfet($w) $orient $x0 $yn
        set near_terms [list [expr {$yn - 0.22 * $dir}]]
        set far_terms [list [expr {$yn + 0.22 * $dir}]]
        if {$type in {tg stg}} {
            place $pfet($w) $orient $x0 $yp
            lappend near_terms [expr {$yp - 0.32 * $dir}]
            lappend far_terms [expr {$yp + 0.32 * $dir}]
            set xgate [expr {$x0 - $w / 2.0 - 0.19}]
            if {$gate_b eq "vdd"} {
                tie $xgate [list $yp $yvdd]
            } else {
                drop $dir $gate_b $xgate [list $yp]
            }
        }
        if {$type eq "n" && [string match sum? $far]} {
            lappend amplify($dir) [expr {$x0 + 0.45}]
        }
        if {$type eq "stg"} {
            shielded $dir $x0 $near $far $near_terms $far_terms $yp $yrail
        } else {
            drop $dir $near [expr {$x0 - 0.45}] $near_terms
            drop $dir $far [expr {$x0 + 0.45}] $far_terms
        }
        set xgate [expr {$x0 + $w / 2.0 + 0.17}]
        if {$gate eq "vss"} {
            tie $xgate [list $yn $yrail]
        } else {
            drop $dir $gate $xgate [list $yn]
        }
        set x [expr {$x0 + $half}]
    }

    # rails
    set xinv [expr {$x + 1.8}]
    rect m1 [expr {$bank_x - 1.4}] [expr {$yrail - 0.115}] $xinv [expr {$yrail + 0.115}]
    rect m1 [expr {$bank_x - 1.4}] [expr {$yp + 0.775 * $dir}] $x [expr {$yp + 1.005 * $dir}]
    drop $dir vss [expr {$bank_x - 1.2}] [list $yrail]
    drop $dir vdd [expr {$bank_x - 0.6}] [list $yvdd]

    # inverters and taps
    set flip [expr {$dir > 0 ? "0" : "v"}]
    set count 0
    foreach input $inverters($dir) {
        if {$count % 4 == 0} {
            place sky130_fd_sc_hd__tapvpwrvgnd_1 $flip $xinv $yrail
            if {$count == 0} {
                drop $dir vdd [expr {$xinv + 0.23}] [list [expr {$yrail + 2.72 * $dir}]]
            }
            set xinv [expr {$xinv + 0.46}]
        }
        place sky130_fd_sc_hd__inv_1 $flip $xinv $yrail
        foreach net [list $input ${input}_b] dx {0.45 0.95} dy {1.16 1.3} {
            set pin [list [expr {$xinv + $dx}] [expr {$yrail + $dy * $dir}]]
            via mcon {*}$pin
            drop $dir $net {*}$pin
        }
        set xinv [expr {$xinv + 1.38}]
        incr count
    }
    place sky130_fd_sc_hd__tapvpwrvgnd_1 $flip $xinv $yrail
}

# RISERS
# Nets of both banks cross on metal2 under the left dummy column.
set x $riser_x
foreach net [concat $m1nets(1) $m3nets(1)] {
    if {![info exists track(-1,$net)]} continue
    rect m2 [expr {$x - 0.1}] [land -1 $net $x m2] [expr {$x + 0.1}] [land 1 $net $x m2]
    set x [expr {$x + 0.5}]
}

# TRACKS
# Tracks run past every lane and drop that could cross them, so that what crosses a track
# depends on the track order alone, which reads the same with p and n swapped. The plate
# tracks span the lanes and both amplify switches. Both sum tracks and the output tracks
# run to the bank's last sum landing, and the static tracks beside them further still.
foreach dir {1 -1} {
    set plates [list {*}$lanes {*}$amplify($dir)]
    foreach key [concat [array names track $dir,c?_*] [array names track $dir,bot_*] \
            [array names track $dir,out?] [array names track $dir,sb?]] {
        lappend span($key) [tcl::mathfunc::min {*}$plates] [tcl::mathfunc::max {*}$plates]
    }
    set sums [tcl::mathfunc::max {*}$span($dir,sump) {*}$span($dir,sumn)]
    foreach net {sump sumn outp outn} {
        lappend span($dir,$net) $sums
    }
    set ends {}
    foreach net $m3nets($dir) {
        if {![string match th? $net]} {
            lappend ends {*}$span($dir,$net)
        }
    }
    foreach net {vdd vss vcmi refp refn} {
        lappend span($dir,$net) [tcl::mathfunc::max {*}$ends]
    }
}

foreach key [array names span] {
    lassign $track($key) layer y
    set h [expr {$layer eq "m1" ? 0.16 : 0.19}]
    set xs [lsort -real $span($key)]
    set left($key) [expr {[lindex $xs 0] - 0.4}]
    rect $layer $left($key) [expr {$y - $h}] [expr {[lindex $xs end] + 0.4}] [expr {$y + $h}]
}

# PORTS
set ports {vdd vss thp thn outp outn sump sumn refp refn vcmi sbp sbn
    a_bot a_top a_amp a_rp a_rn a_rz b_bot b_top b_amp b_rp b_rn b_rz s_th s_ota rst clr}
set n 1
foreach net $ports {
    set key [expr {[info exists track(1,$net)] ? "1,$net" : "-1,$net"}]
    lassign $track($key) layer y
    set x $left($key)
    rect $layer $x [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    label $net c 0 [expr {$layer eq "m1" ? "metal1" : "metal3"}]
    port make $n
    incr n
}

# PROBED NETS
# Labels without ports, so that benches can read the plates of the extracted cell.
foreach net {bot_ap bot_an bot_bp bot_bn cs_ap cs_an cs_bp cs_bn cf_ap cf_an cf_bp cf_bn} {
    set key [expr {[info exists track(1,$net)] ? "1,$net" : "-1,$net"}]
    lassign $track($key) layer y
    box values [um $left($key)] [um [expr {$y - 0.1}]] [um [expr {$left($key) + 0.2}]] [um [expr {$y + 0.1}]]
    label $net c 0 metal3
}

# ORIGIN
select top cell
select area
move to 0 0

gds write mdac
quit -noprompt
