# Ring core layout

# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_core.tcl
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
drc off
snap internal
cellname delete ring_core
load ring_core -force
box 0 0 0 0

# Rectangles and vias in um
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

# Tap strip with contacts and metal1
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

# Kit devices from Magic's generators, one cell per parameter set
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

# NMOS whose diffusion edge is y0, gate contact on the far side (dir -1: diffusion below y0)
proc nmos {x y0 dir w l {nf 1} args} {
    if {$dir < 0} {
        dev sky130_fd_pr__nfet_01v8 $x [expr {$y0 - $w / 2.0 + 0.155}] "" w $w l $l nf $nf guard 0 topc 1 botc 0 {*}$args
    } else {
        dev sky130_fd_pr__nfet_01v8 $x [expr {$y0 + $w / 2.0 - 0.155}] v w $w l $l nf $nf guard 0 topc 1 botc 0 {*}$args
    }
}
# PMOS with its gate contact below the diffusion, whose bottom edge is y0
proc pmos {x y0 w l {nf 1} args} {
    dev sky130_fd_pr__pfet_01v8 $x [expr {$y0 + $w / 2.0 - 0.18}] "" w $w l $l nf $nf guard 0 topc 0 botc 1 {*}$args
}

# Metal1 on part of each contact stripe only, where it is wired, to cut drain to source coupling
set low {viasrc -40 viadrn +40}
set high {viasrc +40 viadrn -40}

# Stage row frame
set cp 6.2
set ypd 11.6
set ynd 7.3
set track {vbn 8.16 vfine 8.76 vfp 9.36 vbp 9.96}
set ydrop 10.6
set xleft -22.6
set xright [expr {8 * $cp + 0.4}]
set nodes {p0 n0 p1 n1 p2 n2 p3 n3}

# Node tracks in order of phase, 45 degrees apart, so that no track runs beside its complement
proc ytrack {node} { return [expr {7.9 + 0.7 * [lsearch {p0 n1 p2 n3 n0 p1 n2 p3} $node]}] }

# Rails, taps and n-well
R m1 $xleft 0 $xright 1.0
tap p $xleft 0.2 $xright 0.8
R m1 $xleft 23.9 $xright 24.9
tap n $xleft 24.1 $xright 24.7
R nwell [expr {$xleft - 0.2}] 11.0 [expr {$xright + 0.2}] 25.3

# Half stage: inverter, keeper and starving devices of one node
proc half {c} {
    global cp ypd ynd ydrop track low high
    set x [expr {$c * $cp}]
    set zx [expr {$x + 0.6}]; set yx [expr {$x + 2.0}]
    set fx [expr {$x + 3.255}]; set bx [expr {$x + 4.88}]

    # PMOS row
    pmos $zx $ypd 3 0.15 1 {*}$high
    pmos $yx $ypd 6 0.15 1 {*}$low
    pmos $fx $ypd 12 0.3
    pmos $bx $ypd 12 0.3 2
    # NMOS row
    nmos $zx $ynd -1 1.5 0.15 1 {*}$low
    nmos $yx $ynd -1 3 0.15 1 {*}$high
    nmos $fx $ynd -1 6 0.3
    nmos $bx $ynd -1 6 0.3 2

    # Sources to the rails
    R m1 [expr {$zx - 0.335}] 14.0 [expr {$zx - 0.105}] 23.9
    R m1 [expr {$fx + 0.18}] 23.5 [expr {$fx + 0.41}] 23.9
    R m1 [expr {$bx - 0.705}] 23.5 [expr {$bx - 0.475}] 23.9
    R m1 [expr {$bx + 0.475}] 23.5 [expr {$bx + 0.705}] 23.9
    R m1 [expr {$zx - 0.335}] 1.0 [expr {$zx - 0.105}] 5.9
    R m1 [expr {$fx + 0.18}] 1.0 [expr {$fx + 0.41}] 1.4
    R m1 [expr {$bx - 0.705}] 1.0 [expr {$bx - 0.475}] 1.4
    R m1 [expr {$bx + 0.475}] 1.0 [expr {$bx + 0.705}] 1.4

    # Node drains and the starved rails
    R m1 [expr {$zx + 0.105}] 12.4 [expr {$yx - 0.105}] 12.72
    R m1 [expr {$zx + 0.105}] 6.9 [expr {$yx - 0.105}] 7.22
    V12 [expr {$x + 1.3}] 12.56
    V12 [expr {$x + 1.3}] 7.06
    R m1 [expr {$yx + 0.105}] 16.3 [expr {$fx - 0.18}] 16.6
    R m1 [expr {$yx + 0.105}] 5.0 [expr {$fx - 0.18}] 5.3
    foreach y {15.5 3.0} {
        V1 [expr {$fx - 0.295}] $y
        V1 $bx $y
        R m2 [expr {$fx - 0.295}] [expr {$y - 0.16}] $bx [expr {$y + 0.16}]
    }

    # Gates: input and keeper across the channel, bias stubs to their tracks
    R m1 [expr {$zx - 0.145}] 7.46 [expr {$zx + 0.145}] 11.395
    R m1 [expr {$yx - 0.145}] 7.46 [expr {$yx + 0.145}] 11.395
    R m1 [expr {$bx - 0.44}] 11.165 [expr {$bx + 0.44}] 11.395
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

# Bias tracks
foreach {name y} $track {
    set x0 [dict get {vbn -0.2 vfine -3.16 vfp -7.45 vbp -2.4} $name]
    R m2 $x0 [expr {$y - 0.16}] $xright [expr {$y + 0.16}]
}

# Injection switch between p0 and n0, two halves in parallel
nmos -1.5 $ynd -1 4.5 0.15 1 {*}$low
nmos -0.45 $ynd -1 4.5 0.15 1 {*}$high
V1 -1.72 4.0
V1 -0.23 4.0
R m2 -1.72 3.84 -0.23 4.16
V2 -1.0 4.0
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

# Replica for vfp: four NMOS on vfine under four PMOS diodes
set xr {-3.0 -4.33 -5.66 -6.99}
foreach x $xr {
    nmos $x $ynd -1 1.68 0.3
    pmos $x $ypd 3.36 0.3
}
for {set i 0} {$i < 3} {incr i} {
    set a [expr {[lindex $xr [expr {$i + 1}]] + 0.18}]
    set b [expr {[lindex $xr $i] - 0.18}]
    R m1 $a 6.3 $b 6.6
    R m1 $a 13.0 $b 13.3
}
R m1 -2.82 1.0 -2.59 5.7
R m1 -2.82 14.9 -2.59 23.9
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

# Band inverters and the spine of band, bandn and vss lines
proc xspine {j} { return [expr {-16.2 - 0.7 * $j}] }
for {set b 0} {$b < 4} {incr b} {
    set x [expr {-10.0 - 1.6 * $b}]
    pmos $x $ypd 0.84 0.15
    nmos $x $ynd -1 0.42 0.15
    R m1 [expr {$x - 0.335}] 12.4 [expr {$x - 0.105}] 23.9
    R m1 [expr {$x - 0.335}] 1.0 [expr {$x - 0.105}] 6.95
    R m1 [expr {$x - 0.145}] 7.46 [expr {$x + 0.145}] 11.395
    R m1 [expr {$x + 0.105}] 11.86 [expr {$x + 0.86}] 12.18
    R m1 [expr {$x + 0.105}] 6.93 [expr {$x + 0.86}] 7.25
    V1 [expr {$x + 0.7}] 12.02
    V1 [expr {$x + 0.7}] 7.09
    set yg [expr {7.9 + 0.7 * $b}]
    set yn [expr {10.7 + 0.7 * $b}]
    R m2 [expr {$x + 0.63}] 7.09 [expr {$x + 0.77}] [expr {max($yn, 12.02)}]
    V123 $x $yg
    V23 [expr {$x + 0.7}] $yn
    sq m3 $x $yg 0.25
    sq m3 [expr {$x + 0.7}] $yn 0.25
    R m4 [xspine $b] [expr {$yg - 0.15}] $x [expr {$yg + 0.15}]
    R m4 [xspine [expr {$b + 4}]] [expr {$yn - 0.15}] [expr {$x + 0.7}] [expr {$yn + 0.15}]
    V3 [xspine $b] $yg
    V3 [xspine [expr {$b + 4}]] $yn
}

# Banks: local y runs away from the stage row, n banks sit one column to the right
set bankw [expr {2 * $cp}]
set bankbase {1 25.5 -1 -0.3}
set bankshift {1 0 -1 6.2}
set xbanks [expr {4 * $bankw + 6.6}]
proc L {side y} { return [expr {[dict get $::bankbase $side] + $side * $y}] }
proc BR {x0 side layer x1 y1 x2 y2} { R $layer [expr {$x0 + $x1}] [L $side $y1] [expr {$x0 + $x2}] [L $side $y2] }

# Unit capacitor with its bottom-plate contact pulled in: 2.79 x 2.23 um of metal3
set unit {w 1.95 l 1.95 wmin 1.95 lmin 1.95 end_spacing 0.3 bot_surround 0.14}
set xa 1.58
set xb 5.58
set rowa {}
for {set r 0} {$r < 8} {incr r} { lappend rowa [expr {3.2 + 2.79 * $r}] }
set rowb {3.2 6.63 9.42 12.85 15.64 18.43 21.22}
set ytab 24.6

# Per bit: switch centre and width, hold resistor pieces (x, length), the first on the switch drain
set bitplan {
    3 {1.0 4 {{1.95 3.75}}}
    2 {4.7 2 {{5.65 7.5}}}
    1 {7.9 1 {{8.85 15}}}
    0 {10.1 0.5 {{11.05 15} {12.55 15}}}
}
proc busband {b} { return [expr {45.2 + 0.6 * $b}] }
proc busbandn {b} { return [expr {47.6 + 0.6 * $b}] }
set yvss 19.3
set yres 25.5

proc bank {k side} {
    global bankw bankshift unit xa xb rowa rowb ytab bitplan yres yvss
    set x0 [expr {$k * $bankw + [dict get $bankshift $side]}]

    # Capacitor units and plate bridges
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

    # Top plates to the node
    BR $x0 $side m4 1.1 0.4 [expr {$xb - 0.08}] 0.8
    V3 [expr {$x0 + 1.3}] [L $side 0.6]
    BR $x0 $side m4 [expr {$xa - 0.48}] 0.4 [expr {$xa - 0.08}] [expr {[lindex $rowa end] + 0.78}]
    BR $x0 $side m4 [expr {$xb - 0.48}] 0.4 [expr {$xb - 0.08}] [expr {[lindex $rowb end] + 0.78}]

    # Bits 1 and 0 come out of column B in lanes, jogging to their switches
    V2 [expr {$x0 + 5.98}] [L $side 8.025]
    V2 [expr {$x0 + $xb + 1.1}] [L $side 3.2]
    sq m3 [expr {$x0 + $xb + 1.1}] [L $side 3.2] 0.25
    BR $x0 $side m2 5.91 8.025 6.05 23.0
    BR $x0 $side m2 5.98 22.84 8.12 23.16
    V1 [expr {$x0 + 8.12}] [L $side 23.0]
    BR $x0 $side m2 6.61 3.2 6.75 22.4
    BR $x0 $side m2 6.68 22.24 10.32 22.56
    V1 [expr {$x0 + 10.32}] [L $side 22.4]

    foreach {b plan} $bitplan {
        lassign $plan xc w pieces
        set xd [expr {$xc + 0.22}]
        set ytop $ytab

        # Switch under its plate: drain up into the plate or down to its lane, source to vss
        nmos [expr {$x0 + $xc}] [L $side $ytop] [expr {-$side}] $w 0.15
        if {$b >= 2} {
            V12 [expr {$x0 + $xd}] [L $side [expr {$ytop - 0.4}]]
        } else {
            BR $x0 $side m1 [expr {$xd - 0.115}] [dict get {1 23.0 0 22.4} $b] [expr {$xd + 0.115}] [expr {$ytop - $w + 0.1}]
        }
        BR $x0 $side m1 [expr {$xc - 0.335}] [expr {$yvss - 0.3}] [expr {$xc - 0.105}] [expr {$ytop - $w + 0.1}]
        V1 [expr {$x0 + $xc}] [L $side [expr {$ytop + 0.3}]]
        BR $x0 $side m2 [expr {$xc - 0.07}] [expr {$ytop + 0.3}] [expr {$xc + 0.07}] [busband $b]
        V1 [expr {$x0 + $xc}] [L $side [busband $b]]

        # Hold resistor from the drain to the bandn line
        lassign [lindex $pieces 0] xr
        BR $x0 $side m1 [expr {$xd - 0.115}] [expr {$ytop - 0.56}] [expr {$xr + 0.125}] [expr {$ytop - 0.24}]
        BR $x0 $side m1 [expr {$xr - 0.125}] [expr {$ytop - 0.56}] [expr {$xr + 0.125}] [expr {$yres + 0.5}]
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
    for {set b 0} {$b < 4} {incr b} {
        foreach {y j} [list [busband $b] $b [busbandn $b] [expr {$b + 4}]] {
            R m1 [expr {[xspine $j] - 0.2}] [expr {[L $side $y] - 0.15}] $xbanks [expr {[L $side $y] + 0.15}]
            V12 [xspine $j] [L $side $y]
        }
    }
    R m1 [expr {[xspine 8] - 0.3}] [L $side [expr {$yvss - 0.4}]] $xbanks [L $side [expr {$yvss + 0.4}]]
    tap p [expr {[xspine 8] - 0.3}] [L $side [expr {$yvss - 0.3}]] $xbanks [L $side [expr {$yvss + 0.3}]]
    V12 [xspine 8] [L $side $yvss]
}
V12 [xspine 8] 0.5
for {set j 0} {$j < 9} {incr j} {
    set y [expr {$j == 8 ? $yvss : ($j < 4 ? [busband $j] : [busbandn [expr {$j - 4}]])}]
    R m3 [expr {[xspine $j] - 0.15}] [L -1 $y] [expr {[xspine $j] + 0.15}] [L 1 $y]
}

# Node wiring: drains up to the bank, tracks to the next stage and the partner keeper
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
    if {$node eq "p0"} { R m3 -1.2 4.0 -0.8 $yt; V3 -1.0 $yt; lappend xs -1.0 }
    if {$node eq "n0"} { R m3 -2.2 5.55 -1.8 $yt; V3 -2.0 $yt; lappend xs -2.0 }
    R m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + 0.15}]
}

# Ports
proc pin {name layer x y} {
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}
pin vdda m1 [expr {$xleft + 0.5}] 24.4
pin vss m1 [expr {$xleft + 0.5}] 0.5
pin inj m4 [expr {$xleft + 0.3}] 6.0
for {set b 0} {$b < 4} {incr b} { pin band$b m3 [xspine $b] [L 1 [busband $b]] }
pin vfine m2 -2.5 [dict get $track vfine]
pin vbp m2 -2.2 [dict get $track vbp]
pin vbn m2 0.0 [dict get $track vbn]
pin p2 m4 [expr {4 * $cp + 1.3}] [ytrack p2]

cd $out
save ring_core
gds write ring_core.gds
puts "devices placed: $devcount"
quit -noprompt
