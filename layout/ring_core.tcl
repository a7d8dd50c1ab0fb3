# Ring core layout
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
drc off
snap internal
cellname delete ring_core
load ring_core -force
box 0 0 0 0

# Paint rectangles and vias in um
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    set xa [q [expr {min($x1, $x2)}]]; set xb [q [expr {max($x1, $x2)}]]
    set ya [q [expr {min($y1, $y2)}]]; set yb [q [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc sq {layer x y h} { R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
proc V1 {x y} { sq m1 $x $y 0.16; sq m2 $x $y 0.16; sq via1 $x $y 0.13 }
proc V2 {x y} { sq m2 $x $y 0.2; sq m3 $x $y 0.2; sq via2 $x $y 0.14 }
proc V3 {x y} { sq m3 $x $y 0.2; sq m4 $x $y 0.2; sq via3 $x $y 0.16 }
proc V12 {x y} { V1 $x $y; V2 $x $y }
proc V123 {x y} { V1 $x $y; V2 $x $y; V3 $x $y }
proc V23 {x y} { V2 $x $y; V3 $x $y }

# Draw a tap strip with contacts and metal1
proc tap {kind xa ya xb yb} {
    set x1 [expr {min($xa, $xb)}]; set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]; set y2 [expr {max($ya, $yb)}]
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    R $diff $x1 $y1 $x2 $y2
    R $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    R li [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    R mcon [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    R m1 $x1 $y1 $x2 $y2
}

# Place kit devices from Magic's generators, one cell per parameter set
array set devcell {}
set devcount 0
proc dev {gen x y orient args} {
    global devcell devcount
    set key "$gen $args"
    if {![info exists devcell($key)]} {
        set devcell($key) [magic::gencell_makecell sky130::$gen {*}$args]
        load ring_core
    }
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $devcell($key) child 0 0 parent ${x}um ${y}um
    } else {
        getcell $devcell($key) $orient child 0 0 parent ${x}um ${y}um
    }
    incr devcount
    identify D$devcount
}

# Place an NMOS by its diffusion edge y0, gate contact on the far side (dir -1: diffusion below y0)
proc nmos {x y0 dir w l {nf 1} args} {
    if {$dir < 0} {
        dev sky130_fd_pr__nfet_01v8 $x [expr {$y0 - $w / 2.0 + 0.155}] "" w $w l $l nf $nf guard 0 topc 1 botc 0 {*}$args
    } else {
        dev sky130_fd_pr__nfet_01v8 $x [expr {$y0 + $w / 2.0 - 0.155}] v w $w l $l nf $nf guard 0 topc 1 botc 0 {*}$args
    }
}
# Place a PMOS by the bottom edge y0 of its diffusion, gate contact below
proc pmos {x y0 w l {nf 1} args} {
    dev sky130_fd_pr__pfet_01v8 $x [expr {$y0 + $w / 2.0 - 0.18}] "" w $w l $l nf $nf guard 0 topc 0 botc 1 {*}$args
}

# Metal1 on part of each contact stripe only, where it is wired, to cut drain to source coupling
set low {viasrc -40 viadrn +40}
set high {viasrc +40 viadrn -40}

# Set the stage row frame
set cp 7.1
set ypd 11.6
set ynd 7.3
set yvssrail -2.0
set track {vbn 8.16 vfine 8.76 vfp 9.36 vbp 9.96}
set ydrop 10.6
set xleft -32.4
set xright [expr {8 * $cp + 0.4}]
set nodes {p0 n0 p1 n1 p2 n2 p3 n3}

# Node tracks in order of phase, 45 degrees apart, so that no track runs beside its complement
proc ytrack {node} { return [expr {7.9 + 0.7 * [lsearch {p0 n1 p2 n3 n0 p1 n2 p3} $node]}] }

# Draw rails, taps and n-well
R m1 $xleft [expr {$yvssrail - 1.0}] $xright $yvssrail
tap p $xleft [expr {$yvssrail - 0.8}] $xright [expr {$yvssrail - 0.2}]
R m1 $xleft 23.9 $xright 24.9
tap n $xleft 24.1 $xright 24.7
R nwell [expr {$xleft - 0.2}] 11.0 [expr {$xright + 0.2}] 25.3

# Draw a half stage: inverter, keeper and starving devices of one node
proc half {c} {
    global cp ypd ynd ydrop track low high yvssrail
    set x [expr {$c * $cp}]
    set zx [expr {$x + 0.6}]; set yx [expr {$x + 2.0}]
    set fx [expr {$x + 3.55}]; set bx [expr {$x + 5.765}]

    # Place the PMOS row
    pmos $zx $ypd 4.5 0.15 1 {*}$high
    pmos $yx $ypd 9 0.15 1 {*}$low
    pmos $fx $ypd 9 0.3 2
    pmos $bx $ypd 12 0.3 3
    # Place the NMOS row
    nmos $zx $ynd -1 2.25 0.15 1 {*}$low
    nmos $yx $ynd -1 4.5 0.15 1 {*}$high
    nmos $fx $ynd -1 9 0.3
    nmos $bx $ynd -1 9 0.3 2

    # Join sources to the rails
    R m1 [expr {$zx - 0.335}] 14.0 [expr {$zx - 0.105}] 23.9
    foreach xs [list [expr {$fx - 0.59}] [expr {$fx + 0.59}]] { R m1 [expr {$xs - 0.115}] 20.5 [expr {$xs + 0.115}] 23.9 }
    foreach xs [list [expr {$bx - 0.885}] [expr {$bx + 0.295}]] { R m1 [expr {$xs - 0.115}] 23.5 [expr {$xs + 0.115}] 23.9 }
    R m1 [expr {$zx - 0.335}] $yvssrail [expr {$zx - 0.105}] 5.5
    foreach xs [list [expr {$fx + 0.295}] [expr {$bx - 0.59}] [expr {$bx + 0.59}]] { R m1 [expr {$xs - 0.115}] $yvssrail [expr {$xs + 0.115}] -1.6 }

    # Join node drains and the starved rails
    R m1 [expr {$zx + 0.105}] 12.4 [expr {$yx - 0.105}] 12.72
    R m1 [expr {$zx + 0.105}] 6.9 [expr {$yx - 0.105}] 7.22
    V12 [expr {$x + 1.3}] 12.56
    V12 [expr {$x + 1.3}] 7.06
    set tp [list [expr {$yx + 0.22}] $fx [expr {$bx - 0.295}] [expr {$bx + 0.885}]]
    set tn [list [expr {$yx + 0.22}] [expr {$fx - 0.295}] $bx]
    foreach {y xs} [list 18.5 $tp 3.5 $tn] {
        foreach xv $xs { V1 $xv $y }
        R m2 [lindex $xs 0] [expr {$y - 0.16}] [lindex $xs end] [expr {$y + 0.16}]
    }

    # Run input and keeper gates across the channel, bias stubs to their tracks
    R m1 [expr {$zx - 0.145}] 7.46 [expr {$zx + 0.145}] 11.395
    R m1 [expr {$yx - 0.145}] 7.46 [expr {$yx + 0.145}] 11.395
    R m1 [expr {$fx - 0.44}] 11.165 [expr {$fx + 0.44}] 11.395
    R m1 [expr {$bx - 0.735}] 11.165 [expr {$bx + 0.735}] 11.395
    R m1 [expr {$bx - 0.44}] 7.46 [expr {$bx + 0.44}] 7.69
    R m1 [expr {$bx - 0.145}] [dict get $track vbp] [expr {$bx + 0.145}] 11.395
    R m1 [expr {$fx - 0.145}] [dict get $track vfp] [expr {$fx + 0.145}] 11.395
    R m1 [expr {$fx - 0.145}] 7.46 [expr {$fx + 0.145}] [dict get $track vfine]
    R m1 [expr {$bx - 0.145}] 7.46 [expr {$bx + 0.145}] [dict get $track vbn]
    V1 $bx [dict get $track vbp]
    V1 $fx [dict get $track vfp]
    V1 $fx [dict get $track vfine]
    V1 $bx [dict get $track vbn]
    V12 $zx $ydrop
    V12 $yx $ydrop
}
for {set c 0} {$c < 8} {incr c} { half $c }

# Draw bias tracks
foreach {name y} $track {
    set x0 [dict get {vbn -0.2 vfine -3.16 vfp -7.45 vbp -2.4} $name]
    R m2 $x0 [expr {$y - 0.16}] $xright [expr {$y + 0.16}]
}

# Place the injection switch between p0 and n0, two halves in parallel
nmos -1.5 $ynd -1 6.75 0.15 1 {*}$low
nmos -0.45 $ynd -1 6.75 0.15 1 {*}$high
V1 -1.72 2.0
V1 -0.23 2.0
R m2 -1.72 1.84 -0.23 2.16
V2 -1.0 2.0
R m1 -1.395 5.39 -0.555 5.71
V1 -1.0 5.55
R m2 -2.0 5.39 -1.0 5.71
V2 -2.0 5.55
R m1 -1.645 7.46 -0.305 7.69
R m1 -1.145 7.46 -0.855 $ydrop
V1 -1.0 $ydrop
R m2 -8.2 [expr {$ydrop - 0.16}] -1.0 [expr {$ydrop + 0.16}]
V2 -8.2 $ydrop
R m3 -8.4 6.0 -8.0 $ydrop
V3 -8.2 6.0
R m4 $xleft 5.85 -8.2 6.15

# Build the vfp replica: four NMOS on vfine under four PMOS diodes
set xr {-3.0 -4.33 -5.66 -6.99}
foreach x $xr {
    nmos $x $ynd -1 2.52 0.3
    pmos $x $ypd 5.04 0.3
}
for {set i 0} {$i < 3} {incr i} {
    set a [expr {[lindex $xr [expr {$i + 1}]] + 0.18}]
    set b [expr {[lindex $xr $i] - 0.18}]
    R m1 $a 6.3 $b 6.6
    R m1 $a 13.0 $b 13.3
}
R m1 -2.82 $yvssrail -2.59 5.0
R m1 -2.82 16.5 -2.59 23.9
R m1 -7.135 7.46 -2.855 7.69
R m1 -3.145 7.46 -2.855 [dict get $track vfine]
V1 -3.0 [dict get $track vfine]
V1 -7.285 6.0
R m2 -7.435 6.0 -7.135 [dict get $track vfp]
R m1 -7.135 11.165 -2.855 11.395
R m1 -7.9 12.0 -7.17 12.3
R m1 -7.9 11.165 -7.6 12.3
R m1 -7.9 11.165 -7.135 11.395
R m1 -7.135 [dict get $track vfp] -6.845 11.165
V1 -6.99 [dict get $track vfp]

# Build band drivers: bandb by an inverter, bandn pulled to vmid by MBH or to vlow by MBL
proc xspine {j} { return [expr {-24.5 - 0.7 * $j}] }
set spine {band0 0 band1 1 band2 2 band3 3 bandn0 4 bandn1 5 bandn2 6 bandn3 7 vss 8 vlow 9 vmid 10}
set ylow 2.4
set ymid 1.6
set hold_width {0 0.5 1 1 2 2 3 4}
for {set b 0} {$b < 4} {incr b} {
    set x [expr {-11.6 - 3.9 * $b}]
    set xh [expr {$x + 1.4}]; set xl [expr {$x + 2.6}]
    pmos $x $ypd 0.84 0.15
    nmos $x $ynd -1 0.42 0.15
    nmos $xh $ynd -1 [dict get $hold_width $b] 0.15
    nmos $xl $ynd -1 0.42 0.15
    R m1 [expr {$x - 0.335}] 12.4 [expr {$x - 0.105}] 23.9
    R m1 [expr {$x - 0.335}] $yvssrail [expr {$x - 0.105}] 6.95

    # Take bandb to MBH's gate
    R m1 [expr {$x + 0.105}] 11.86 [expr {$x + 0.86}] 12.18
    R m1 [expr {$x + 0.105}] 6.93 [expr {$x + 0.86}] 7.25
    V1 [expr {$x + 0.7}] 12.02
    V1 [expr {$x + 0.7}] 7.09
    R m2 [expr {$x + 0.63}] 7.09 [expr {$x + 0.77}] 12.02
    V1 [expr {$x + 0.7}] 8.0
    R m1 [expr {$x + 0.54}] 7.84 [expr {$xh + 0.145}] 8.16
    R m1 [expr {$xh - 0.145}] 7.46 [expr {$xh + 0.145}] 8.16

    # Take band to both inverter gates and MBL
    set yg [expr {8.6 + 0.7 * $b}]
    R m1 [expr {$x - 0.145}] 7.46 [expr {$x + 0.145}] 11.395
    R m1 [expr {$x - 0.145}] [expr {$yg - 0.15}] [expr {$xl + 0.145}] [expr {$yg + 0.15}]
    R m1 [expr {$xl - 0.145}] 7.46 [expr {$xl + 0.145}] [expr {$yg + 0.15}]
    V123 $x $yg
    sq m3 $x $yg 0.25

    # Join bandn between MBH and MBL, vmid and vlow below
    set yn [expr {11.4 + 0.7 * $b}]
    R m1 [expr {$xh + 0.105}] 6.93 [expr {$xl - 0.105}] 7.25
    V1 [expr {$x + 2.0}] 7.09
    R m2 [expr {$x + 1.93}] 7.09 [expr {$x + 2.07}] $yn
    V23 [expr {$x + 2.0}] $yn
    sq m3 [expr {$x + 2.0}] $yn 0.25
    R m1 [expr {$xh - 0.335}] $ymid [expr {$xh - 0.105}] [expr {$ynd - [dict get $hold_width $b] + 0.1}]
    V1 [expr {$xh - 0.22}] $ymid
    V1 [expr {$xl + 0.22}] 7.09
    R m2 [expr {$xl + 0.15}] $ylow [expr {$xl + 0.29}] 7.09

    R m4 [xspine $b] [expr {$yg - 0.15}] $x [expr {$yg + 0.15}]
    R m4 [xspine [expr {$b + 4}]] [expr {$yn - 0.15}] [expr {$x + 2.0}] [expr {$yn + 0.15}]
    V3 [xspine $b] $yg
    V3 [xspine [expr {$b + 4}]] $yn
}
R m2 [xspine 9] [expr {$ylow - 0.15}] -8.5 [expr {$ylow + 0.15}]
R m2 [xspine 10] [expr {$ymid - 0.16}] -8.5 [expr {$ymid + 0.16}]

# Banks: local y runs away from the stage row, n banks sit one column to the right
set bankw [expr {2 * $cp}]
set bankbase {1 25.5 -1 -3.3}
set bankshift {1 0 -1 7.1}
proc L {side y} { return [expr {[dict get $::bankbase $side] + $side * $y}] }
proc BR {x0 side layer x1 y1 x2 y2} { R $layer [expr {$x0 + $x1}] [L $side $y1] [expr {$x0 + $x2}] [L $side $y2] }
proc xbankend {side} { return [expr {4 * $::bankw + [dict get $::bankshift $side] + 0.5}] }

# Pull in the unit capacitor's bottom-plate contact: 2.79 x 2.23 um of metal3
set unit {w 1.95 l 1.95 wmin 1.95 lmin 1.95 end_spacing 0.3 bot_surround 0.14}
set xa 1.58
set xb 5.58
set rowa {}
for {set r 0} {$r < 8} {incr r} { lappend rowa [expr {3.2 + 2.79 * $r}] }
set rowb {3.2 6.63 9.42 12.85 15.64 18.43 21.22}
set ytab 24.6

# List per bit: switch centre and width (two halves), hold resistor pieces (x, length) in series
set bitplan {
    3 {1.58 8 {{3.08 9.875}}}
    2 {5.58 4 {{7.08 19.75}}}
    1 {8.3 2 {{9.8 39.5}}}
    0 {11.0 1 {{12.5 39.5} {14.0 39.5}}}
}
set yres 25.5
set ylowline 19.3
set yvss 18.3
set ymidline 17.3
proc busband {b} { return [expr {70.2 + 0.6 * $b}] }
proc busbandn {b} { return [expr {72.6 + 0.6 * $b}] }

proc bank {k side} {
    global bankw bankshift unit xa xb rowa rowb ytab bitplan yres ylowline
    set x0 [expr {$k * $bankw + [dict get $bankshift $side]}]

    # Place capacitor units and plate bridges
    foreach y $rowa { dev sky130_fd_pr__cap_mim_m3_1 [expr {$x0 + $xa}] [L $side $y] "" {*}$unit }
    foreach y $rowb { dev sky130_fd_pr__cap_mim_m3_1 [expr {$x0 + $xb}] [L $side $y] "" {*}$unit }
    for {set r 0} {$r < 7} {incr r} {
        BR $x0 $side m3 [expr {$xa - 1.395}] [expr {[lindex $rowa $r] + 1.115}] [expr {$xa + 1.395}] [expr {[lindex $rowa [expr {$r + 1}]] - 1.115}]
    }
    foreach r {1 3 4 5} {
        BR $x0 $side m3 [expr {$xb - 1.395}] [expr {[lindex $rowb $r] + 1.115}] [expr {$xb + 1.395}] [expr {[lindex $rowb [expr {$r + 1}]] - 1.115}]
    }
    BR $x0 $side m3 [expr {$xa - 1.395}] [expr {[lindex $rowa end] + 1.115}] [expr {$xa + 1.395}] $ytab
    BR $x0 $side m3 [expr {$xb - 1.395}] [expr {[lindex $rowb end] + 1.115}] [expr {$xb + 1.395}] $ytab

    # Join top plates to the node
    BR $x0 $side m4 1.1 0.4 [expr {$xb - 0.08}] 0.8
    V3 [expr {$x0 + 1.3}] [L $side 0.6]
    BR $x0 $side m4 [expr {$xa - 0.48}] 0.4 [expr {$xa - 0.08}] [expr {[lindex $rowa end] + 0.78}]
    BR $x0 $side m4 [expr {$xb - 0.48}] 0.4 [expr {$xb - 0.08}] [expr {[lindex $rowb end] + 0.78}]

    # Bring bits 1 and 0 out of column B in lanes, jogging to their switches
    V2 [expr {$x0 + 5.98}] [L $side 8.025]
    V2 [expr {$x0 + $xb + 1.1}] [L $side 3.2]
    sq m3 [expr {$x0 + $xb + 1.1}] [L $side 3.2] 0.25
    set jog {1 23.0 0 22.4}
    set lane {1 5.98 0 6.68}
    BR $x0 $side m2 5.91 8.025 6.05 23.0
    BR $x0 $side m2 6.61 3.2 6.75 22.4

    foreach {b plan} $bitplan {
        lassign $plan xc w pieces
        set wh [expr {$w / 2.0}]
        set ytop $ytab
        set ybot [expr {$ytop - $wh}]
        set ydr [expr {$ytop - 0.25}]
        set xdl [expr {$xc - 0.38}]
        set xdr [expr {$xc + 0.82}]

        # Place the switch in two halves under its plate: sources to vlow, drains joined in metal2
        foreach xh [list [expr {$xc - 0.6}] [expr {$xc + 0.6}]] {
            nmos [expr {$x0 + $xh}] [L $side $ytop] [expr {-$side}] $wh 0.15
            BR $x0 $side m1 [expr {$xh - 0.335}] [expr {$ylowline - 0.4}] [expr {$xh - 0.105}] [expr {$ybot + 0.1}]
        }
        V1 [expr {$x0 + $xdl}] [L $side $ydr]
        V1 [expr {$x0 + $xdr}] [L $side $ydr]
        BR $x0 $side m2 $xdl [expr {$ydr - 0.16}] $xdr [expr {$ydr + 0.16}]
        if {$b >= 2} {
            V2 [expr {$x0 + $xc + 0.22}] [L $side $ydr]
        } else {
            set yj [dict get $jog $b]
            BR $x0 $side m1 [expr {$xdr - 0.115}] $yj [expr {$xdr + 0.115}] [expr {$ybot + 0.1}]
            V1 [expr {$x0 + $xdr}] [L $side $yj]
            BR $x0 $side m2 [dict get $lane $b] [expr {$yj - 0.16}] $xdr [expr {$yj + 0.16}]
        }
        BR $x0 $side m1 [expr {$xc - 0.745}] [expr {$ytop + 0.16}] [expr {$xc + 0.745}] [expr {$ytop + 0.39}]
        V1 [expr {$x0 + $xc}] [L $side [expr {$ytop + 0.3}]]
        BR $x0 $side m2 [expr {$xc - 0.07}] [expr {$ytop + 0.3}] [expr {$xc + 0.07}] [busband $b]
        V1 [expr {$x0 + $xc}] [L $side [busband $b]]

        # Run the hold resistor from the drain to the bandn line
        lassign [lindex $pieces 0] xr
        BR $x0 $side m1 [expr {$xdr - 0.115}] [expr {$ydr - 0.16}] [expr {$xr + 0.125}] [expr {$ydr + 0.16}]
        BR $x0 $side m1 [expr {$xr - 0.125}] [expr {$ydr - 0.16}] [expr {$xr + 0.125}] [expr {$yres + 0.5}]
        set last {}
        foreach piece $pieces {
            lassign $piece xs l
            dev sky130_fd_pr__res_xhigh_po_0p35 [expr {$x0 + $xs}] [L $side [expr {$yres + $l / 2.0 + 2.05}]] "" l $l guard 0
            set yfar [expr {$yres + $l + 3.0}]
            if {$last ne ""} {
                BR $x0 $side m1 [expr {[lindex $last 0] - 0.125}] [expr {$yfar - 0.15}] [expr {$xs + 0.125}] [expr {$yfar + 0.15}]
            }
            set last [list $xs $yfar]
        }
        lassign $last xs yfar
        set yend [expr {[llength $pieces] == 1 ? $yfar : $yres + 0.5}]
        V1 [expr {$x0 + $xs}] [L $side $yend]
        BR $x0 $side m2 [expr {$xs - 0.07}] $yend [expr {$xs + 0.07}] [busbandn $b]
        V1 [expr {$x0 + $xs}] [L $side [busbandn $b]]
    }
}

foreach side {1 -1} {
    for {set k 0} {$k < 4} {incr k} { bank $k $side }
    set xend [xbankend $side]
    for {set b 0} {$b < 4} {incr b} {
        foreach {y j} [list [busband $b] $b [busbandn $b] [expr {$b + 4}]] {
            R m1 [expr {[xspine $j] - 0.2}] [expr {[L $side $y] - 0.15}] $xend [expr {[L $side $y] + 0.15}]
            V12 [xspine $j] [L $side $y]
        }
    }
    set xlines [expr {$side > 0 ? 84.5 : 88.5}]
    foreach {y j w} [list $ylowline 9 0.4 $ymidline 10 0.2] {
        R m1 [expr {[xspine $j] - 0.2}] [L $side [expr {$y - $w}]] $xlines [L $side [expr {$y + $w}]]
        V12 [xspine $j] [L $side $y]
    }
    R m1 [expr {[xspine 8] - 0.3}] [L $side [expr {$yvss - 0.4}]] $xlines [L $side [expr {$yvss + 0.4}]]
    tap p [expr {[xspine 8] - 0.3}] [L $side [expr {$yvss - 0.3}]] $xlines [L $side [expr {$yvss + 0.3}]]
    V12 [xspine 8] [L $side $yvss]
}
V12 [xspine 8] [expr {$yvssrail - 0.5}]
foreach {j y} [list 9 $ylow 10 $ymid] { V2 [xspine $j] $y }
for {set j 0} {$j < 11} {incr j} {
    set y [expr {$j == 8 ? $yvss : ($j == 9 ? $ylowline : ($j == 10 ? $ymidline : ($j < 4 ? [busband $j] : [busbandn [expr {$j - 4}]])))}]
    R m3 [expr {[xspine $j] - 0.15}] [L -1 $y] [expr {[xspine $j] + 0.15}] [L 1 $y]
}

# Place follower references at the right end: vmid above the banks of the p nodes, vlow beside it
R m1 $xright 23.9 84.5 24.9
R m1 $xright [expr {$yvssrail - 1.0}] 86.0 $yvssrail
R nwell 58.8 23.5 81.8 37.0
tap n 59.0 24.1 81.6 24.7
dev sky130_fd_pr__pfet_01v8 70.3 31.08 v w 10 l 10 nf 2 guard 0 topc 0 botc 1
foreach xs {60.01 70.3 80.59} { R m1 [expr {$xs - 0.115}] 24.9 [expr {$xs + 0.115}] 26.0 }
R m1 60.175 36.105 80.425 36.335
V1 70.3 36.22
R m2 70.23 36.22 70.37 [L 1 $ylowline]
V1 70.3 [L 1 $ylowline]
V1 58.6 24.4
R m2 58.53 24.4 58.67 46.8
V1 58.6 46.8
R m1 58.4 46.5 84.5 47.1

# Place follower devices: diffusion tops at 53, gates joined above
set ytopf 53.0
proc yline {name} { return [L 1 [dict get [list vmid $::ymidline vss $::yvss vlow $::ylowline] $name]] }
proc drop {x y1 name} { V1 $x $y1; R m2 [expr {$x - 0.07}] [yline $name] [expr {$x + 0.07}] $y1; V1 $x [yline $name] }
foreach {x nf} {61.0 2 63.0 1 74.0 2 76.0 1} { nmos $x $ytopf -1 4 0.5 $nf }
nmos 78.0 $ytopf -1 5 0.15
nmos 79.2 $ytopf -1 5 0.15
# Wire MON and MLN: drains to vdda, sources to vmid and vlow
foreach {x line} {61.0 vmid 74.0 vlow} {
    R m1 [expr {$x - 0.115}] 47.1 [expr {$x + 0.115}] 49.1
    V1 [expr {$x - 0.79}] 51.0
    V1 [expr {$x + 0.79}] 51.0
    R m2 [expr {$x - 0.79}] 50.84 [expr {$x + 0.79}] 51.16
    drop [expr {$x - 0.79}] 51.0 $line
}
# Wire MDN and MLR as diodes, gates joined with the followers
foreach {x xg} {61.0 63.0 74.0 76.0} {
    R m1 [expr {$x - 0.54}] 53.16 [expr {$xg + 0.145}] 53.39
    R m2 [expr {$xg - 0.8}] 50.84 [expr {$xg - 0.395}] 51.16
    V1 [expr {$xg - 0.395}] 51.0
    R m2 [expr {$xg - 0.87}] 51.0 [expr {$xg - 0.73}] 54.2
    V1 [expr {$xg - 0.8}] 53.35
}
# Wire MLD as a diode from vlow to vss in two halves
R m1 78.105 52.5 79.095 52.82
V1 78.6 52.66
V1 78.6 53.27
R m1 77.855 53.16 79.345 53.39
R m2 78.53 [yline vlow] 78.67 53.27
V1 78.6 [yline vlow]
drop 77.78 49.0 vss
drop 79.42 49.0 vss

# Place follower resistors in series pieces, near ends at y 55.5
set yrf 55.5
proc chain {pieces} {
    global yrf
    set i 0
    foreach piece $pieces {
        lassign $piece x l
        dev sky130_fd_pr__res_high_po_0p35 $x [expr {$yrf + $l / 2.0 + 2.05}] "" l $l guard 0
        if {$i > 0} {
            lassign [lindex $pieces [expr {$i - 1}]] xp lp
            set y [expr {$i % 2 ? $yrf + $l + 3.0 : $yrf + 1.5}]
            R m1 [expr {$xp - 0.125}] [expr {$y - 0.15}] [expr {$x + 0.125}] [expr {$y + 0.15}]
        }
        incr i
    }
}
chain {{59.2 4.5} {60.7 4.5}}
chain {{63.4 13.5} {64.9 13.5} {66.4 13.5} {67.9 13.5}}
chain {{69.4 11.25} {70.9 11.25}}
chain {{72.5 7.5} {74.0 7.5}}
chain {{75.5 11} {77.0 11} {78.5 11} {80.0 11}}
chain {{81.5 3.45} {83.0 3.45}}
# Connect resistor ends
set yhead [expr {$yrf + 0.5}]
foreach x {59.2 80.0} { V1 $x $yhead; R m2 [expr {$x - 0.07}] 46.8 [expr {$x + 0.07}] $yhead; V1 $x 46.8 }
foreach {x line} {67.9 vss 69.4 vmid 70.9 vss 72.5 vss 81.5 vlow 83.0 vss} { drop $x $yhead $line }
R m1 60.575 53.16 60.825 $yrf
R m1 75.375 54.04 75.625 $yrf
R m1 75.04 54.04 75.625 54.36
V1 75.2 54.2
V1 63.395 52.0
R m2 63.325 52.0 63.465 $yhead
V1 63.4 $yhead
V1 74.0 $yhead
R m2 73.93 54.9 74.07 $yhead
R m2 73.93 54.74 76.395 55.06
R m2 76.325 52.0 76.465 54.9
V1 76.395 52.0

# Place the MOS capacitor on vmid below the banks of the n nodes
nmos 77.0 -24.0 -1 5 10 2
R m1 66.875 -23.84 87.125 -23.61
V1 77.0 -23.6
R m2 76.93 -23.6 77.07 [L -1 $ymidline]
V1 77.0 [L -1 $ymidline]
foreach xs {66.71 77.0 87.29} {
    set xv [expr {$xs == 77.0 ? 76.4 : $xs}]
    V1 $xs -26.5
    if {$xs == 77.0} { R m2 76.4 -26.66 77.0 -26.34 }
    R m2 [expr {$xv - 0.07}] -26.5 [expr {$xv + 0.07}] [L -1 $yvss]
    V1 $xv [L -1 $yvss]
}

# Place the dummy load of n2, as out_buffer's input on p2
dev sky130_fd_pr__cap_mim_m3_1 66.0 6.0 "" w 9 l 9 end_spacing 0.6 bot_surround 0.14
dev sky130_fd_pr__cap_mim_m3_1 66.0 17.0 h w 5.5 l 5.5 end_spacing 0.6 bot_surround 0.14
R m4 67.2 0.4 67.8 17.0
R m3 69.0 -2.6 70.9 1.5
V12 70.0 -2.5
set rd {}
for {set i 0} {$i < 10} {incr i} { lappend rd [list [expr {72.0 + 1.5 * $i}] 10] }
set yrf 1.0
foreach piece $rd {
    lassign $piece x l
    dev sky130_fd_pr__res_high_po_0p35 $x [expr {$yrf + $l / 2.0 + 2.05}] "" l $l guard 0
}
for {set i 1} {$i < 10} {incr i} {
    set xp [expr {72.0 + 1.5 * ($i - 1)}]; set x [expr {$xp + 1.5}]
    set y [expr {$i % 2 ? $yrf + 13.0 : $yrf + 1.5}]
    R m1 [expr {$xp - 0.125}] [expr {$y - 0.15}] [expr {$x + 0.125}] [expr {$y + 0.15}]
}
R m1 71.875 $yvssrail 72.125 [expr {$yrf + 0.5}]
R m4 67.2 0.4 85.7 0.8
R m4 85.3 0.4 85.7 1.7
V123 85.5 1.5
sq m3 85.5 1.5 0.25

# Wire nodes: drains up to the bank, tracks to the next stage and the partner keeper
foreach node $nodes {
    set i [lsearch $nodes $node]
    set k [string index $node 1]
    set pol [string index $node 0]
    set other [expr {$pol eq "p" ? "n" : "p"}]
    set x [expr {$i * $cp + 1.3}]
    set yt [ytrack $node]
    if {$pol eq "p"} {
        R m3 [expr {$x - 0.2}] 6.86 [expr {$x + 0.2}] [L 1 0.6]
    } else {
        R m3 [expr {$x - 0.2}] [L -1 0.6] [expr {$x + 0.2}] 12.76
    }
    V3 $x $yt
    set partner [lsearch $nodes $other$k]
    if {$k < 3} {
        set next [lsearch $nodes $pol[expr {$k + 1}]]
    } else {
        set next [lsearch $nodes ${other}0]
    }
    set xs [list $x]
    foreach {col off} [list $partner 0.6 $next 2.0] {
        set xx [expr {$col * $cp + $off}]
        R m3 [expr {$xx - 0.2}] [expr {min($ydrop, $yt) - 0.2}] [expr {$xx + 0.2}] [expr {max($ydrop, $yt) + 0.4}]
        V3 $xx $yt
        lappend xs $xx
    }
    if {$node eq "p0"} { R m3 -1.2 2.0 -0.8 $yt; V3 -1.0 $yt; lappend xs -1.0 }
    if {$node eq "n0"} { R m3 -2.2 5.55 -1.8 $yt; V3 -2.0 $yt; lappend xs -2.0 }
    if {$node eq "n2"} { lappend xs 63.09; R m4 62.89 $yt 63.29 14.5 }
    if {$node eq "p2"} { lappend xs 60.5 }
    R m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.15}]
}

# Label ports
proc pin {name layer x y} {
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}
pin vdda m1 [expr {$xleft + 0.5}] 24.4
pin vss m1 [expr {$xleft + 0.5}] [expr {$yvssrail - 0.5}]
pin inj m4 [expr {$xleft + 0.3}] 6.0
for {set b 0} {$b < 4} {incr b} { pin band$b m3 [xspine $b] [L 1 [busband $b]] }
pin vfine m2 -2.5 [dict get $track vfine]
pin vbp m2 -2.2 [dict get $track vbp]
pin vbn m2 0.0 [dict get $track vbn]
pin p2 m4 60.5 [ytrack p2]

# Label inner nets that the benches probe, so that they keep their names without a match
proc mark {name layer x y} {
    box [q [expr {$x - 0.05}]]um [q [expr {$y - 0.05}]]um [q [expr {$x + 0.05}]]um [q [expr {$y + 0.05}]]um
    label $name c $layer
}
foreach node $nodes {
    if {$node ne "p2"} { mark $node m4 [expr {[lsearch $nodes $node] * $cp + 1.3}] [ytrack $node] }
}
foreach side {1 -1} {
    set pol [expr {$side > 0 ? "p" : "n"}]
    for {set k 0} {$k < 4} {incr k} {
        set x0 [expr {$k * $bankw + [dict get $bankshift $side]}]
        foreach {b plan} $bitplan { mark plate_$pol${k}_$b m2 [expr {$x0 + [lindex $plan 0] - 0.28}] [L $side [expr {$ytab - 0.25}]] }
    }
}
mark vlow m1 [xspine 9] [L 1 $ylowline]
mark vmid m1 [xspine 10] [L 1 $ymidline]
mark vfp m2 -5.0 [dict get $track vfp]

cd $out
save ring_core
gds write ring_core.gds
puts "devices placed: $devcount"
quit -noprompt
