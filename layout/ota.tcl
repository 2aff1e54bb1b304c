cellname create ota
load ota

# DRAWING PRIMITIVES
proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal2 pads stay inside the 0.3 um tracks, because a wider pad leaves notches.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
    square metal3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.21
    square metal4 $x $y 0.21
    square via3 $x $y 0.16
}

# KIT CELLS
set drawn {}

# Cell names carry the block name, which keeps them apart from other blocks in one GDS.
proc kitcell {name generator parameters} {
    global drawn
    set name ota_$name
    if {$name ni $drawn} {
        lappend drawn $name
        cellname create $name
        load $name
        set settings [sky130::${generator}_defaults]
        foreach {key value} $parameters {
            dict set settings $key $value
        }
        sky130::${generator}_draw $settings
        load ota
    }
    return $name
}

proc place {cell x y {orientation 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child 0 0
}

# Gate contacts go on top only, so the source and drain columns can run down.
set kind(p) pfet_01v8
set kind(plvt) pfet_01v8_lvt
set kind(phvt) pfet_01v8_hvt
set kind(n) nfet_01v8
set kind(nlvt) nfet_01v8_lvt

proc device {type w l nf} {
    global kind
    kitcell [string map {. p} ${type}_${w}_${l}_$nf] sky130_fd_pr__$kind($type) \
        [list w $w l $l nf $nf guard 0 botc 0]
}

proc resistor {l x y} {
    place [kitcell [string map {. p} res_$l] sky130_fd_pr__res_high_po_0p35 [list w 1.0 l $l guard 0]] $x $y
}

# head pad of a resistor centered at x y, end 1 on top or -1 below
proc head {l x y end} {
    set body [expr {($l - 0.16) / 2.0}]
    set y1 [expr {$y + $end * ($body + 0.025)}]
    set y2 [expr {$y + $end * ($body + 2.13)}]
    list [expr {$x - 0.45}] [expr {min($y1, $y2)}] [expr {$x + 0.45}] [expr {max($y1, $y2)}]
}

# The kit cell puts a metal4 strip of the bottom plate on its east side, and
# a flip moves it west. The top plate wire leaves on the other side.
proc capacitor {size x y flip {length ""}} {
    if {$length eq ""} {set length $size}
    set cell [kitcell [string map {. p} cap_${size}x$length] sky130_fd_pr__cap_mim_m3_1 [list w $size l $length]]
    place $cell $x $y [expr {$flip ? "h" : "0"}]
}

# ROWS
# Items are {type w l nf gate {column nets} [space]} with tops aligned. Source
# and drain columns drop to metal2 tracks below the row, and gates rise to
# tracks above it. A gate on one of its own columns is strapped to it.
proc row {name xc yabove items} {
    global track rowbox order
    set gap 0.4
    set total [expr {-$gap}]
    set sdnets {}
    set gatenets {}
    foreach item $items {
        lassign $item type w l nf gate nets space
        if {$space eq ""} {set space 0}
        set total [expr {$total + $nf * ($l + 0.29) + 0.29 + $gap + $space}]
        foreach net $nets {
            if {$net ni $sdnets} {lappend sdnets $net}
        }
        if {$gate ni $nets && $gate ni $gatenets} {lappend gatenets $gate}
    }
    if {[info exists order($name)]} {set sdnets $order($name)}
    set ytop [expr {$yabove - 0.65 - 0.5 * [llength $gatenets]}]
    set ybot $ytop
    foreach item $items {
        set ybot [expr {min($ybot, $ytop - [lindex $item 1])}]
    }
    set i 0
    foreach net $sdnets {
        set track($name,$net) [list [expr {$ybot - 0.55 - 0.5 * $i}] 1e9 -1e9]
        incr i
    }
    set i 0
    foreach net $gatenets {
        set track($name.g,$net) [list [expr {$ytop + 0.85 + 0.5 * $i}] 1e9 -1e9]
        incr i
    }

    set x [expr {$xc - $total / 2.0}]
    set xl $x
    foreach item $items {
        lassign $item type w l nf gate nets space
        if {$space ne ""} {set x [expr {$x + $space}]}
        set pitch [expr {$l + 0.29}]
        set width [expr {$nf * $pitch + 0.29}]
        set xo [expr {$x + $width / 2.0}]
        set pmos [expr {[string index $type 0] eq "p"}]
        place [device $type $w $l $nf] $xo [expr {$ytop - $w / 2.0 + ($pmos ? 0.18 : 0.155)}]

        # gate strap
        set g0 [expr {$ytop + ($pmos ? 0.205 : 0.16)}]
        set g1 [expr {$g0 + 0.23}]
        set half [expr {max($l / 2.0 - 0.02, 0.145)}]
        set s0 [expr {$xo + (0.5 - $nf / 2.0) * $pitch - $half}]
        set s1 [expr {$xo + ($nf / 2.0 - 0.5) * $pitch + $half}]
        set k [lsearch $nets $gate]
        if {$k >= 0} {
            set xk [expr {$xo + ($k - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$xk - 0.115}] [expr {$ytop - 0.1}] [expr {$xk + 0.115}] $g1
            set s0 [expr {min($s0, $xk - 0.115)}]
            set s1 [expr {max($s1, $xk + 0.115)}]
            rect metal1 $s0 $g0 $s1 $g1
        } else {
            rect metal1 $s0 $g0 $s1 $g1
            set xs [expr {($s0 + $s1) / 2.0}]
            rect metal1 [expr {$xs - 0.13}] $g0 [expr {$xs + 0.13}] [lindex $track($name.g,$gate) 0]
            connect $name.g $gate $xs
        }

        # source and drain columns
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$xo + ($k - $nf / 2.0) * $pitch}]
            set net [lindex $nets $k]
            rect metal1 [expr {$xk - 0.115}] [lindex $track($name,$net) 0] [expr {$xk + 0.115}] [expr {$ytop - $w + 0.1}]
            connect $name $net $xk
        }
        set x [expr {$x + $width + $gap}]
    }
    set rowbox($name) [list $xl [expr {$ybot - 0.25 - 0.5 * [llength $sdnets]}] [expr {$x - $gap}] $yabove]
    return [lindex $rowbox($name) 1]
}

proc dummy {type w l rail} {
    list $type $w $l 1 $rail [list $rail $rail]
}

proc alternate {a b nf} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $b : $a}]
    }
    return $nets
}

# Tracks grow to every point they reach and are painted at the end.
proc reach {row net x} {
    global track
    lassign $track($row,$net) y x0 x1
    set track($row,$net) [list $y [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    return $y
}

proc connect {row net x} {
    via1 $x [reach $row $net $x]
}

proc riser {net x args} {
    set ys {}
    foreach row $args {
        set y [reach $row $net $x]
        via2 $x $y
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [lindex $ys 0] [expr {$x + 0.2}] [lindex $ys end]
}

proc tracks {} {
    global track
    foreach key [array names track] {
        lassign $track($key) y x0 x1
        if {$x0 <= $x1} {
            rect metal2 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}]
        }
    }
}

# GUARD RINGS
# Contacts stop short of the strip ends, which keeps them clear where strips cross.
proc strip {tap x1 y1 x2 y2} {
    set l [expr {$x1 - 0.085}]
    set r [expr {$x2 + 0.085}]
    set bottom [expr {$y1 - 0.085}]
    set top [expr {$y2 + 0.085}]
    rect ${tap}subdiff $l $bottom $r $top
    rect locali $l $bottom $r $top
    rect metal1 [expr {$l - 0.03}] [expr {$bottom - 0.03}] [expr {$r + 0.03}] [expr {$top + 0.03}]
    if {$y1 == $y2} {
        set l [expr {$l + 0.4}]
        set r [expr {$r - 0.4}]
    } else {
        set bottom [expr {$bottom + 0.4}]
        set top [expr {$top - 0.4}]
    }
    rect ${tap}subdiffcont $l $bottom $r $top
    rect viali $l $bottom $r $top
}

proc ring {tap x1 y1 x2 y2} {
    strip $tap $x1 $y1 $x2 $y1
    strip $tap $x1 $y2 $x2 $y2
    strip $tap $x1 $y1 $x1 $y2
    strip $tap $x2 $y1 $x2 $y2
    if {$tap eq "n"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
}

proc enclose {tap args} {
    global rowbox
    lassign $rowbox([lindex $args 0]) x1 y1 x2 y2
    foreach name $args {
        lassign $rowbox($name) a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    set box [list [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]]
    ring $tap {*}$box
    return $box
}

# FLOORPLAN CURSOR
proc stack {name xc items} {
    global y
    set y [expr {[row $name $xc $y $items] - 0.3}]
}

proc gap {size} {
    global y
    set y [expr {$y - $size}]
}

# Strips across a wide well keep every diffusion within the 15 um latch-up
# distance of a tap. The strip is drawn once its ring is known.
proc bar {} {
    global y bars
    gap 0.5
    lappend bars $y
    gap 0.7
}

# TRIM SOURCES
# Master M23 and the binary units share one finger (hvt, 1/4).
set y 0
set bars {}
proc trimrow {name units} {
    set items [list [dummy phvt 1 4 vdd]]
    foreach {nf net} $units {
        lappend items [list phvt 1 4 $nf vg [alternate vdd $net $nf]]
    }
    lappend items [dummy phvt 1 4 vdd]
    stack $name 0 $items
}
trimrow T1 {4 vfb 4 u3 4 vfb}
trimrow T2 {3 vfb 4 u2 3 vfb}
bar
trimrow T3 {2 vfb 2 u1 1 u0 2 vfb}
trimrow T4 {4 vfb 4 u3 4 vfb}
bar

# PMOS SOURCES
# The pb mirror, with the tails of the CMFB and trim amplifiers at its ends.
# The tail and its diode are 16 um fingers on tail_gate. The space after M3
# keeps the first stage centered with the diode at the east end.
set order(A) {vdd vbn xp tail xn ng ctail vtail pd vg tail_gate}
stack A 0 [list \
    [dummy p 8 2 vdd] \
    [list p 8 2 3 pb [alternate vdd ctail 3]] \
    [list p 8 2 1 pb {vdd vbn} 4.76] \
    [list p 8 2 3 pb [alternate vdd xp 3]] \
    [list p 16 2 6 tail_gate [alternate vdd tail 6]] \
    [list p 8 2 3 pb [alternate xn vdd 3]] \
    [list p 8 2 1 pb {ng vdd}] \
    [list p 8 2 1 pb {vtail vdd}] \
    [list p 4 2 1 pd {vdd pd}] \
    [list p 4 2 1 pd {vdd vg}] \
    [list p 16 2 1 tail_gate {vdd tail_gate}] \
    [dummy p 8 2 vdd]]
set top [enclose n T1 T2 T3 T4 A]
foreach ybar $bars {
    strip n [lindex $top 0] $ybar [lindex $top 2] $ybar
}

# INPUT PAIR
# ABBA of two-finger units with end dummies, in a well on the tail. The CMFB
# pair stands in two wells beside it, with M4 split in halves.
gap 3.0
set ypair $y
set order(B) {fp tail fn}
stack B 0 [list \
    [dummy plvt 8 1 tail] \
    [list plvt 8 1 2 inp {tail fp tail}] \
    [list plvt 8 1 2 inn {tail fn tail}] \
    [list plvt 8 1 2 inn {tail fn tail}] \
    [list plvt 8 1 2 inp {tail fp tail}] \
    [dummy plvt 8 1 tail]]
set pairwell [enclose n B]
row Hp -14.4 $ypair [list [list plvt 12 2 1 vocm {fp ctail}] [list plvt 6 1 1 cms {ctail cmd}]]
row Hn 14.4 $ypair [list [list plvt 6 1 1 cms {cmd ctail}] [list plvt 12 2 1 vocm {ctail fn}]]
set cmfbleft [enclose n Hp]
set cmfbright [enclose n Hn]

# TRIM REFERENCE AMPLIFIER
row V 23.3 $ypair [list [list plvt 2 2 1 vfb {da vtail}] [list plvt 2 2 1 vocm {vtail db}]]
set refwell [enclose n V]
row Q 26.3 [expr {[lindex $refwell 1] - 2.5}] [list \
    [list n 2 2 1 da {vg vss}] \
    [list n 4 2 1 da {vss da}] \
    [list n 4 2 1 db {db vss}] \
    [list n 2 2 1 db {vss pd}] \
    [list n 4 2 1 nb {tail_gate vss}]]
set refload [enclose p Q]

# TRIM LOGIC
# Two rows share the power rail, the upper one flipped. Pins reach metal2
# tracks in the rows through metal1 stubs, and outputs leave on metal3.
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set cellx -31.3
set celly [expr {$ypair - 6.5}]
# widths and pin offsets from the cell origin
set width(tapvpwrvgnd_1) 0.46
set width(inv_1) 1.38
set width(and2_1) 2.3
set pinoffset(inv_1,A) {0.445 1.2}
set pinoffset(inv_1,Y) {0.935 1.2}
set pinoffset(and2_1,A) {0.69 1.2}
set pinoffset(and2_1,B) {1.15 1.2}
set pinoffset(and2_1,X) {2.09 1.8}

proc cellrow {name x y flip cells} {
    global width pinoffset track
    set sign [expr {$flip ? -1 : 1}]
    set base [expr {$flip ? $y + 5.44 : $y}]
    foreach {cell pins} $cells {
        place sky130_fd_sc_hd__$cell $x $base [expr {$flip ? "v" : "0"}]
        foreach {pin net level} $pins {
            lassign $pinoffset($cell,$pin) px py
            set xp [expr {$x + $px}]
            set yp [expr {$base + $sign * $py}]
            if {$level eq "out"} {
                set key $name.$net
                set yt [expr {$base + $sign * 2.1}]
                set track($key,$net) [list $yt $xp $xp]
                via2 $xp $yt
            } else {
                set key $name
                set yt [expr {$base + $sign * (0.6 + 0.5 * $level)}]
                if {![info exists track($key,$net)]} {set track($key,$net) [list $yt 1e9 -1e9]}
            }
            square viali $xp $yp 0.085
            rect metal1 [expr {$xp - 0.115}] [expr {min($yp, $yt) - 0.145}] [expr {$xp + 0.115}] [expr {max($yp, $yt) + 0.145}]
            connect $key $net $xp
        }
        set x [expr {$x + $width($cell)}]
    }
}
cellrow L1 $cellx $celly 0 {
    tapvpwrvgnd_1 {}
    inv_1 {A trim4 0 Y polb 1}
    and2_1 {A trim0 2 B polb 1 X ep0 out}
    and2_1 {A trim0 2 B trim4 0 X en0 out}
    and2_1 {A trim1 2 B polb 1 X ep1 out}
    and2_1 {A trim1 2 B trim4 0 X en1 out}
    tapvpwrvgnd_1 {}}
cellrow L2 $cellx $celly 1 {
    tapvpwrvgnd_1 {}
    and2_1 {A trim2 2 B polb 1 X ep2 out}
    and2_1 {A trim2 2 B trim4 0 X en2 out}
    and2_1 {A trim3 2 B polb 1 X ep3 out}
    and2_1 {A trim3 2 B trim4 0 X en3 out}
    tapvpwrvgnd_1 {}}

# FOLDING NMOS
# Tracks of the two halves of a pair sit next to each other.
set y [expr {min([lindex $cmfbleft 1], [lindex $cmfbright 1], [lindex $refload 1], $celly) - 2.5}]
set order(S) {u0 fp fn u1 u2 u3 vss cmd}
set order(D) {vss xp fp fn xn vdd vbn ng nr cxp cxn}
set switch {n 0.42 0.15 1}
stack S 0 [list \
    [list {*}$switch ep0 {fp u0}] \
    [list {*}$switch ep1 {fp u1}] \
    [list {*}$switch ep2 {fp u2}] \
    [list {*}$switch ep3 {fp u3}] \
    [list nlvt 4 2 1 cmd {fp vss} 0.6] \
    [list nlvt 8.5 2 1 cmd {vss cmd}] \
    [list nlvt 4 2 1 cmd {vss fn}] \
    [list {*}$switch en3 {u3 fn} 0.6] \
    [list {*}$switch en2 {u2 fn}] \
    [list {*}$switch en1 {u1 fn}] \
    [list {*}$switch en0 {u0 fn}]]

# sinks cross-coupled over two rows
stack C1 0 [list \
    [dummy n 4 4 vss] \
    [list n 4 4 3 ng [alternate vss fp 3]] \
    [list n 4 4 3 ng [alternate fn vss 3]] \
    [dummy n 4 4 vss]]
stack C2 0 [list \
    [dummy n 4 4 vss] \
    [list n 4 4 3 ng [alternate vss fn 3]] \
    [list n 4 4 3 ng [alternate fp vss 3]] \
    [dummy n 4 4 vss]]
set sinks [enclose p S C1 C2]

# The next ring shares its top strip with the one above.
gap 0.9
stack D 0 [list \
    [list n 6 0.15 1 rst {cxp xp}] \
    [list n 10 0.5 1 tail {vdd xp}] \
    [list n 3 0.35 2 vbn {fp xp fp}] \
    [list n 0.6 2 1 vbn {vss vbn}] \
    [list n 2 0.35 1 vbn {ng nr}] \
    [list n 4 4 1 ng {nr vss}] \
    [list n 2 0.15 1 clr {xp xn}] \
    [list n 3 0.35 2 vbn {fn xn fn}] \
    [list n 10 0.5 1 tail {xn vdd}] \
    [list n 6 0.15 1 rst {xn cxn}]]
stack E 0 [list \
    [dummy n 5 1 vss] \
    [list n 5 1 8 xp [alternate vss outp 8]] \
    [list n 5 1 8 xn [alternate vss outn 8]] \
    [dummy n 5 1 vss]]
set cascodes [enclose p D E]

# SECOND STAGE SOURCES
gap 3.0
foreach name {F1 F2} {
    stack $name 0 [list \
        [dummy p 8 2 vdd] \
        [list p 8 2 6 pb [alternate vdd outp 6]] \
        [list p 8 2 6 pb [alternate vdd outn 6]] \
        [dummy p 8 2 vdd]]
}
set bottom [enclose n F1 F2]

# CMFB SWITCHES
gap 3.2
set yband $y
set switch {n 0.5 0.15 1}
row J 0 $yband [list \
    [list {*}$switch cmfb1 {outp r1p}] \
    [list {*}$switch cmfb2 {r1p r2p}] \
    [list {*}$switch cmfb1 {r2p cms}] \
    [list {*}$switch cmfb1 {cms r2n}] \
    [list {*}$switch cmfb2 {r2n r1n}] \
    [list {*}$switch cmfb1 {r1n outn}]]
set cmfbswitch [enclose p J]

# sense devices, each in a well on its source
row Kp -16.2 $yband [list [list plvt 0.42 20 1 vss {outp cms}]]
row Kn 16.2 $yband [list [list plvt 0.42 20 1 vss {cms outn}]]
set wellp [enclose n Kp]
set welln [enclose n Kn]

# TRIM STRING
# R3..R22 side by side, heads joined alternately on top and below.
set ystring [expr {min([lindex $cmfbswitch 1], [lindex $wellp 1]) - 12.0}]
set pitch 1.48
set x0 [expr {-9.5 * $pitch}]
for {set k 0} {$k < 20} {incr k} {
    set x [expr {$x0 + $k * $pitch}]
    resistor 12.5 $x $ystring
    if {$k < 19} {
        set end [expr {$k % 2 ? -1 : 1}]
        lassign [head 12.5 $x $ystring $end] x1 y1
        lassign [head 12.5 [expr {$x + $pitch}] $ystring $end] - - x2 y2
        rect metal1 $x1 $y1 $x2 $y2
    }
}
set string [list [expr {$x0 - 1.2}] [expr {$ystring - 9.2}] [expr {-$x0 + 1.2}] [expr {$ystring + 9.2}]]
ring p {*}$string
lassign [head 12.5 [expr {-$x0}] $ystring -1] x1 y1 x2 y2
rect metal1 $x1 [lindex $string 1] $x2 $y2
lassign [head 12.5 $x0 $ystring -1] x1 y1 x2 y2
set track(string.vfb,vfb) [list [expr {($y1 + $y2) / 2.0}] 1e9 -1e9]
connect string.vfb vfb $x0
set track(string,vss) [list $ystring 1e9 -1e9]
connect string vss [lindex $string 0]

# MILLER AND CMFB CAPACITORS
lassign $cascodes - y1 - y2
set ymiller [expr {($y1 + $y2) / 2.0}]

# The Miller capacitor sits above, and the one that rst adds in the reset below.
set ycc [expr {$ymiller + 6.75}]
set ycx [expr {$ymiller - 7.45}]
capacitor 14 -22 $ycc 1 13
capacitor 14 22 $ycc 0 13
capacitor 14 -22 $ycx 1 12
capacitor 14 22 $ycx 0 12
resistor 10 -31 $ymiller
resistor 10 31 $ymiller
lassign $bottom - y1 - y2
set ysense [expr {$y2 - 5.0}]
set yhold [expr {$y1 + 4.0}]
capacitor 7 -25 $ysense 0
capacitor 7 25 $ysense 1
capacitor 5 -25 $yhold 1
capacitor 5 25 $yhold 0

# RING TIES
foreach row {T1 T2 T3 T4 A} {
    connect $row vdd [lindex $top 0]
    connect $row vdd [lindex $top 2]
}
foreach {row net box} [list B tail $pairwell Hp ctail $cmfbleft Hn ctail $cmfbright V vtail $refwell \
        Q vss $refload S vss $sinks C1 vss $sinks C2 vss $sinks D vss $cascodes E vss $cascodes \
        F1 vdd $bottom F2 vdd $bottom Kp outp $wellp Kn outn $welln] {
    connect $row $net [lindex $box 0]
    connect $row $net [lindex $box 2]
}
connect Kp.g vss [lindex $cmfbswitch 0]
connect Kn.g vss [lindex $cmfbswitch 2]
lassign $refload x1 y1
lassign $sinks - - x2 y2
rect metal1 [expr {$x2 - 0.115}] [expr {$y2 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]

# CORE RISERS
# Risers of the two halves mirror each other, so bias nets get one on each side.
foreach net {fn inn} row {B B.g} {
    reach $row $net -4.9
    reach $row $net 4.9
}
riser tail 0 A B D.g
riser vbn -1.5 A D.g D
riser ng 1.5 A C1.g C2.g D.g D
foreach sign {-1 1} half {p n} {
    riser pb [expr {$sign * 8.5}] A.g F1.g F2.g
    riser ctail [expr {$sign * 5}] A H$half
    riser cmd [expr {$sign * 2.5}] H$half S.g S
    riser f$half [expr {$sign * 3.5}] B H$half S C1 C2 D
    riser x$half [expr {$sign * 6.5}] A D E.g
    riser cms [expr {$sign * 12.5}] H$half.g K$half J
    riser out$half [expr {$sign * 3.05}] E F1 F2 K$half J
}
riser u3 -10 T1 T4 S
riser u2 10 T2 S
riser u1 -11 T3 S
riser u0 11 T3 S

# TRIM RISERS
riser vg 19 T1.g T2.g T3.g T4.g A Q
riser vtail 21 A V
riser pd 23 A.g A Q
riser da 25 V Q.g Q
riser db 27 V Q.g Q
riser vocm [lindex $track(Hn.g,vocm) 1] Hn.g V.g
riser vfb 33.5 T1 T2 T3 T4 V.g string.vfb
riser tail_gate 29.5 A.g A Q

# TRIM LOOP CAPACITOR
# Miller capacitor above the trim rows, its top plate on vg. The vg and vfb risers
# run on up to it.
set ycap 9.0
capacitor 14 28.5 $ycap 0
rect metal3 18.8 [lindex $track(T1.g,vg) 0] 19.2 $ycap
via3 19 $ycap
rect metal4 18.79 [expr {$ycap - 0.3}] 22 [expr {$ycap + 0.3}]
rect metal3 33.3 [lindex $track(T1,vfb) 0] 33.7 [expr {$ycap + 6}]
foreach net {ep0 en0 ep1 en1} {
    riser $net [lindex $track(L1.$net,$net) 1] L1.$net S.g
}
foreach net {ep2 en2 ep3 en3} {
    riser $net [lindex $track(L2.$net,$net) 1] L2.$net S.g
}
riser trim4 -30.9 L1 L2
riser polb -30.1 L1 L2

# vocm crosses over the pair on metal4
set ycross [expr {[lindex $top 1] - 1.1}]
set ends {}
foreach row {Hp.g Hn.g} {
    lassign $track($row,vocm) y x
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ycross
    via3 $x $ycross
    lappend ends $x
}
rect metal4 [expr {[lindex $ends 0] - 0.21}] [expr {$ycross - 0.3}] [expr {[lindex $ends 1] + 0.21}] [expr {$ycross + 0.3}]

# CAPACITOR PLATES
foreach sign {-1 1} half {p n} {
    # Miller top plate to the first stage output
    set x [expr {$sign * 6.5}]
    via3 $x $ycc
    rect metal4 [expr {min($x, $sign * 15)}] [expr {$ycc - 0.3}] [expr {max($x, $sign * 15)}] [expr {$ycc + 0.3}]

    # The reset capacitor's top plate comes from its switch on metal4, because no metal3
    # may pass within 1.34 um of the plates. Its bottom plate joins the Miller one on zp.
    set xs [expr {$sign * 10.5}]
    set yt [reach D cx$half $xs]
    via2 $xs $yt
    rect metal3 [expr {$xs - 0.2}] $ycx [expr {$xs + 0.2}] $yt
    via3 $xs $ycx
    rect metal4 [expr {min($xs, $sign * 15)}] [expr {$ycx - 0.3}] [expr {max($xs, $sign * 15)}] [expr {$ycx + 0.3}]
    rect metal3 [expr {$sign * 28.6}] [expr {$ycx + 6}] [expr {$sign * 29.9}] [expr {$ycc - 6.5}]

    # nulling resistor, bottom plate above and output below
    set xr [expr {$sign * 31}]
    lassign [head 10 $xr $ymiller 1] x1 y1 x2 y2
    set yz [expr {($y1 + $y2) / 2.0}]
    via1 $xr $yz
    via2 $xr $yz
    rect metal3 [expr {min($xr, $sign * 29.5)}] [expr {$yz - 0.3}] [expr {max($xr, $sign * 29.5)}] [expr {$yz + 0.3}]
    lassign [head 10 $xr $ymiller -1] x1 y1 x2 y2
    set yo [expr {($y1 + $y2) / 2.0}]
    via1 $xr $yo
    via2 $xr $yo
    set yk [reach K$half out$half $xr]
    via2 $xr $yk
    rect metal3 [expr {$xr - 0.2}] $yk [expr {$xr + 0.2}] $yo

    # sense capacitor, top plate to the output riser and bottom plate to cms
    via3 $xr $ysense
    rect metal4 [expr {min($xr, $sign * 27)}] [expr {$ysense - 0.3}] [expr {max($xr, $sign * 27)}] [expr {$ysense + 0.3}]
    rect metal3 [expr {min($sign * 21, $sign * 12.5)}] [expr {$ysense - 0.3}] [expr {max($sign * 21, $sign * 12.5)}] [expr {$ysense + 0.3}]
    via2 [expr {$sign * 12.5}] $ysense

    # The hold capacitor plates run down to the switches. The top plate via
    # keeps 1.34 um from the MIM edge.
    set xt [expr {$sign * 26}]
    set xb [expr {$sign * 23}]
    set yt [expr {$yhold - 4.3}]
    rect metal4 [expr {$xt - 0.3}] $yt [expr {$xt + 0.3}] [expr {$yhold - 1}]
    via3 $xt $yt
    set y [reach J r1$half $xt]
    via2 $xt $y
    rect metal3 [expr {$xt - 0.2}] $y [expr {$xt + 0.2}] $yt
    set y [reach J r2$half $xb]
    via2 $xb $y
    rect metal3 [expr {$xb - 0.3}] $y [expr {$xb + 0.3}] [expr {$yhold - 2}]
}

# SUPPLIES
# Two metal3 rails run down the west edge, and every group reaches them on a rail track.
set vddrail -33.6
set vssrail -34.8
foreach offset {0 2.72 5.44} row {VGND1 VPWR VGND2} net {vss vdd vss} {
    set y [expr {$celly + $offset}]
    set rail [set ${net}rail]
    rect metal1 $rail [expr {$y - 0.24}] $cellx [expr {$y + 0.24}]
    set track($row,$net) [list $y $rail $rail]
    via1 $rail $y
}
riser vdd $vddrail T1 T2 T3 T4 A D F1 F2 VPWR
riser vss $vssrail VGND1 VGND2 C1 C2 E Kp.g string

# PORTS
proc pin {net index layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
}

# label on a track stretched west, clear of its vias
proc trackpin {net index row} {
    global track
    set x [expr {[lindex $track($row,$net) 1] - 0.6}]
    pin $net $index metal2 $x [reach $row $net $x]
}

pin vdd 1 metal3 $vddrail [lindex $track(A,vdd) 0]
pin vss 2 metal3 $vssrail [lindex $track(C1,vss) 0]
trackpin inp 3 B.g
trackpin inn 4 B.g
pin outp 5 metal3 -31 [expr {$ysense - 2}]
pin outn 6 metal3 31 [expr {$ysense - 2}]
pin vocm 7 metal4 0 $ycross
trackpin pb 8 A.g

trackpin nb 9 Q.g

trackpin cmfb1 10 J.g
trackpin cmfb2 11 J.g
trackpin trim0 12 L1
trackpin trim1 13 L1
trackpin trim2 14 L2
trackpin trim3 15 L2
trackpin trim4 16 L1
trackpin clr 17 D.g
trackpin rst 18 D.g

tracks
select top cell
gds write ota
quit -noprompt
