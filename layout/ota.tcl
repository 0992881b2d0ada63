snap internal
load ota
units microns

proc coordinate {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

# pins sit on a 10 nm grid so that Magic can cut their vias
proc grid {v} { expr {round($v * 100.0) / 100.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [coordinate [expr {min($x1, $x2)}]] [coordinate [expr {min($y1, $y2)}]] \
        [coordinate [expr {max($x1, $x2)}]] [coordinate [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal lo up to metal hi, the lower metal drawn by the caller
proc stack {x y lo hi} {
    set cut {0 0.13 0.14 0.16}
    if {$lo > 1} { square m$lo $x $y 0.25 }
    for {set m $lo} {$m < $hi} {incr m} {
        square m[expr {$m + 1}] $x $y 0.25
        square via$m $x $y [lindex $cut $m]
    }
}

# a plain vertical piece between a pin and its bus
proc drop {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - 0.22}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + 0.22}]
}

proc pin {net x y layer width} {
    lappend ::pins($net) [list $x $y $layer $width]
}

# tap ring: diffusion, contacts, li and metal1 along each edge
proc ring {tap contact x1 y1 x2 y2} {
    foreach {a0 b0 a1 b1} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $tap [expr {$a0 - 0.3}] [expr {$b0 - 0.3}] [expr {$a1 + 0.3}] [expr {$b1 + 0.3}]
        rect $contact [expr {$a0 - 0.085}] [expr {$b0 - 0.085}] [expr {$a1 + 0.085}] [expr {$b1 + 0.085}]
        rect li [expr {$a0 - 0.2}] [expr {$b0 - 0.2}] [expr {$a1 + 0.2}] [expr {$b1 + 0.2}]
        rect mcon [expr {$a0 - 0.085}] [expr {$b0 - 0.085}] [expr {$a1 + 0.085}] [expr {$b1 + 0.085}]
        rect m1 [expr {$a0 - 0.2}] [expr {$b0 - 0.2}] [expr {$a1 + 0.2}] [expr {$b1 + 0.2}]
    }
}

proc place {type name x y params} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    move to [coordinate $x] [coordinate $y]
    select clear
}

proc pitch {l} { expr {$l + 0.29} }
proc span {l nf} { expr {$nf * [pitch $l] + 0.29} }

# One transistor with its straps. Row n has the gate on top and its pins
# rise on metal2; row p is drawn upside down and its pins fall on metal4.
# dir -1 mirrors the source and drain sides for the right half.
proc mos {name type l w nf x0 row dir d g s} {
    set ptype [string match *pfet* $type]
    set margin [expr {$ptype ? 0.18 : 0.0}]
    set edge [expr {$ptype ? 0.31 : 0.13}]
    set top [expr {$ptype ? 0.5 : 0.44}]
    set g0 [expr {$ptype ? 0.205 : 0.16}]
    set g1 [expr {$ptype ? 0.435 : 0.39}]
    set p [pitch $l]
    set x1 [expr {$x0 + [span $l $nf]}]

    set params [sky130::${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    if {$row eq "n"} {
        dict set params botc 0
        set bottom [expr {$::rowy(n) + $edge}]
        set pinlayer m2
    } else {
        dict set params topc 0
        set bottom [expr {$::rowy(p) + $top}]
        set pinlayer m4
    }
    place $type $name [expr {$x0 - $margin}] [expr {$bottom - ($row eq "n" ? $edge : $top)}] $params
    set upper [expr {$bottom + $w}]
    set middle [grid [expr {($bottom + $upper) / 2.0}]]
    set sign [expr {$row eq "n" ? 1 : -1}]

    # gate strap
    set gate [expr {$row eq "n" ? $upper + $g0 : $bottom - $g0}]
    set gatefar [expr {$row eq "n" ? $upper + $g1 : $bottom - $g1}]
    set xg [grid [expr {($x0 + $x1) / 2.0}]]
    rect m1 [expr {$x0 + $p / 2.0}] $gate [expr {$x1 - $p / 2.0}] $gatefar
    set gy [grid [expr {$gate + $sign * 0.16}]]

    # source strap on the far side from the gate
    set near [expr {$row eq "n" ? $bottom : $upper}]
    set strap0 [expr {$near - $sign * 0.17}]
    set strap1 [expr {$near - $sign * 0.45}]
    set sy [grid [expr {($strap0 + $strap1) / 2.0}]]
    set xs [grid [expr {$dir > 0 ? $x0 - 0.45 : $x1 + 0.45}]]
    set xd [grid [expr {$dir > 0 ? $x1 + 0.45 : $x0 - 0.45}]]
    set first {}
    set last {}
    set dummy [expr {$d eq $s && $g eq $s}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xc [expr {$x0 + 0.145 + $j * $p}]
        set k [expr {$dir > 0 ? $j : $nf - $j}]
        if {$k % 2 == 0 || $dummy} {
            rect m1 [expr {$xc - 0.115}] $strap1 [expr {$xc + 0.115}] $near
            if {$first eq ""} {set first $xc}
            set last $xc
        } else {
            rect m1 [expr {$xc - 0.13}] [expr {$middle - 0.16}] [expr {$xc + 0.13}] [expr {$middle + 0.16}]
            square via1 $xc $middle 0.13
            lappend drains $xc
        }
    }
    rect m1 [expr {$first - 0.115}] $strap0 [expr {$last + 0.115}] $strap1
    set rail [expr {$row eq "n" ? "vss" : "vdd"}]
    if {$s eq $rail} {
        rect m1 [expr {$first - 0.115}] $strap1 [expr {$last + 0.115}] $::tap($row,source)
    } else {
        rect m1 [expr {min($xs, $first) - 0.16}] $strap0 [expr {max($xs, $last) + 0.16}] $strap1
        square via1 $xs $sy 0.13
        if {$row eq "p"} { stack $xs $sy 2 4 }
        pin $s $xs $sy $pinlayer 0.44
    }

    # dummies tie every terminal to the rail
    if {$dummy} {
        rect m1 [expr {$xg - 0.2}] $gate [expr {$xg + 0.2}] $::tap($row,gate)
        return
    }

    square m1 $xg $gy 0.16
    square via1 $xg $gy 0.13

    # drain strap
    set xa [expr {min($xd, [tcl::mathfunc::min {*}$drains]) - 0.16}]
    set xb [expr {max($xd, [tcl::mathfunc::max {*}$drains]) + 0.16}]
    rect m2 $xa [expr {$middle - 0.16}] $xb [expr {$middle + 0.16}]
    if {$row eq "p"} {
        stack $xd $middle 2 4
        stack $xg $gy 1 4
    } else {
        square m2 $xg $gy 0.16
    }
    pin $d $xd $middle $pinlayer 0.44
    pin $g $xg $gy $pinlayer [expr {$row eq "p" ? 0.44 : 0.32}]
}

# one column of unit MIM cells; pins leave from the edge facing the channel
proc mim {name top bottom units x y side mirror} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w 7.72
    dict set params l 7.72
    dict set params ny $units
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y $params
    if {$mirror} {
        select cell $name
        sideways
        select clear
        set xt [expr {$x + 5.52}]
        set xb [expr {$x + 0.26}]
    } else {
        set xt [expr {$x + 4.06}]
        set xb [expr {$x + 9.32}]
    }
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    set edge [expr {$side eq "above" ? $lly : $ury}]
    if {$units == 1} {
        set inward [expr {$side eq "above" ? 0.8 : -0.8}]
        rect m4 [expr {$xt - 0.26}] $edge [expr {$xt + 0.26}] [expr {$edge + $inward}]
    }
    pin $top $xt $edge m4 0.52
    pin $bottom $xb $edge m4 0.52
}

# device tables: name type l w nf drain gate source; % stands for the side
set pair_n {
    M2CN nfet_01v8 0.3 5 8 out% cm2g vss
    M2N  nfet_01v8 0.3 5 8 out% x1% vss
    M1CN nfet_01v8 0.3 5 6 sn% cm1g vss
    M1NC nfet_01v8 0.3 5 5 x1% vcn sn%
    M1N  nfet_01v8 0.3 5 4 sn% in% vss
}
set pair_p {
    M2CP pfet_01v8 0.3 5 12 out% gc2 vdd
    M2P  pfet_01v8 0.3 5 12 out% gp2% vdd
    M1CP pfet_01v8 0.3 5.15 7 sp% gc1 vdd
    M1PC pfet_01v8 0.3 5 12 x1% vcp sp%
    M1P  pfet_01v8 0.3 4.8 5 sp% gp1% vdd
}
# Switches: name type l wn wp drain gate source. Each is an nmos in row n; a pfet
# of width wp on the complementary clock is placed for it in row p, none where wp is 0.
# The nmos of each gate that passes vbn2, vctl1, vctl2 or vcmo (0.76 to 0.85 V) is LVT:
# a standard one stalls there at fs, -20 C and 1.7 V.
set switches {
    MS1%raa nfet_01v8 0.15 1.5 3 r1%a phi2 vcmi
    MS1%rab nfet_01v8 0.15 1.5 3 r1%a pre vcmi
    MS1%rba nfet_01v8 0.15 1.5 3 r1%b phi2 vbp1
    MS1%rbb nfet_01v8 0.15 1.5 3 r1%b pre vbp1
    MS1%caa nfet_01v8 0.15 1.5 3 r1%a phi1 in%
    MS1%cab nfet_01v8 0.15 1.5 3 r1%a pre in%
    MS1%cba nfet_01v8 0.15 1.5 3 r1%b phi1 gp1%
    MS1%cbb nfet_01v8 0.15 1.5 3 r1%b pre gp1%
    MS2%raa nfet_01v8_lvt 0.15 1 1 r2%a phi2 vbn2
    MS2%rba nfet_01v8 0.15 0.5 1 r2%b phi2 vbp2
    MS2%rbb nfet_01v8 0.15 0.5 1 r2%b pre vbp2
    MS2%caa nfet_01v8_lvt 0.15 1 1 r2%a phi1 x1%
    MS2%cba nfet_01v8 0.15 0.5 1 r2%b phi1 gp2%
    MS2%cbb nfet_01v8 0.15 0.5 1 r2%b pre gp2%
    MS3%raa nfet_01v8_lvt 0.15 1 1 r3%a phi2 vbn2
    MS3%rba nfet_01v8_lvt 0.15 1 1 r3%b phi2 vctl1
    MS3%caa nfet_01v8_lvt 0.15 1 1 r3%a phi1 x1%
    MS3%cba nfet_01v8_lvt 0.15 1 1 r3%b phi1 cm1s
    MS4%raa nfet_01v8_lvt 0.15 1 1 r4%a phi2 vcmo
    MS4%rba nfet_01v8_lvt 0.15 1 1 r4%b phi2 vctl2
    MS4%caa nfet_01v8_lvt 0.15 1 1 r4%a phi1 out%
    MS4%cba nfet_01v8_lvt 0.15 1 1 r4%b phi1 cm2s
}
set cmfb_left {
    MS5raa nfet_01v8_lvt 0.15 1 1 r5a phi2 vctl1
    MS5rba nfet_01v8 0.15 0.5 1 r5b phi2 vbp1
    MS5rbb nfet_01v8 0.15 0.5 1 r5b pre vbp1
    MS5caa nfet_01v8_lvt 0.15 1 1 r5a phi1 cm1g
    MS5cba nfet_01v8 0.15 0.5 1 r5b phi1 gc1
    MS5cbb nfet_01v8 0.15 0.5 1 r5b pre gc1
}
set cmfb_right {
    MS6raa nfet_01v8_lvt 0.15 1 1 r6a phi2 vctl2
    MS6rba nfet_01v8 0.15 0.5 1 r6b phi2 vbp2
    MS6rbb nfet_01v8 0.15 0.5 1 r6b pre vbp2
    MS6caa nfet_01v8_lvt 0.15 1 1 r6a phi1 cm2g
    MS6cba nfet_01v8 0.15 0.5 1 r6b phi1 gc2
    MS6cbb nfet_01v8 0.15 0.5 1 r6b pre gc2
}

proc nmos_switches {table} {
    set out {}
    foreach {name type l wn wp d g s} $table { lappend out $name $type $l $wn 1 $d $g $s }
    return $out
}

proc pmos_switches {table} {
    set out {}
    foreach {name type l wn wp d g s} $table {
        if {$wp > 0} { lappend out ${name}_p pfet_01v8 $l $wp 1 $d ${g}_b $s }
    }
    return $out
}

# The three-finger shorts are drawn as four single fingers of the same total
# width, two in each half, so that the right half repeats the gates of the left
# one in mirror order; netgen merges the parallel fingers again. The x1 shorts
# are split in two for the same reason. Those of the right half have drain and
# source exchanged so that they mirror the left half.
set shorts_n {
    MSH2a1 nfet_01v8_lvt 0.15 4 1 outp phi1 outn
    MSH2b1 nfet_01v8_lvt 0.15 4 1 outp pre outn
    MSH1a1 nfet_01v8_lvt 0.15 2 1 x1p phi1 x1n
    MSH1b1 nfet_01v8_lvt 0.15 2 1 x1p pre x1n
    MSH2a2 nfet_01v8_lvt 0.15 4 1 outp phi1 outn
    MSH2b2 nfet_01v8_lvt 0.15 4 1 outp pre outn
}
set shorts_p {
    MSH2c1 pfet_01v8_lvt 0.35 4 1 outp phi1_b outn
    MSH2d1 pfet_01v8_lvt 0.35 4 1 outp pre_b outn
    MSH2c2 pfet_01v8_lvt 0.35 4 1 outp phi1_b outn
    MSH2d2 pfet_01v8_lvt 0.35 4 1 outp pre_b outn
}

proc sided {table side} { string map [list % $side] $table }

proc mirror {table} {
    set out {}
    foreach {name type l w nf d g s} $table { set out [concat [list $name $type $l $w $nf $d $g $s] $out] }
    return $out
}

proc twin {net} { string map {outp outn outn outp x1p x1n x1n x1p} $net }

# the shorts of the right half, centre outwards as the left half's
proc opposite {table} {
    set out {}
    foreach {name type l w nf d g s} $table {
        lappend out ${name}_right $type $l $w $nf [twin $d] $g [twin $s]
    }
    return [mirror $out]
}

# Each matched pair is split into four units per half, p n n p on the left and
# n p p n on the right, so that both devices centre on the axis and the right
# half is the mirror of the left with p and n exchanged. Where the finger count
# does not divide by four, the spare fingers go to the two end units of each four.
proc quads {table half} {
    set out {}
    foreach {name type l w nf d g s} $table {
        set share [expr {$nf / 4}]
        set units [list $share $share $share $share]
        foreach k [lrange {0 3 1 2} 0 [expr {$nf % 4 - 1}]] {
            lset units $k [expr {[lindex $units $k] + 1}]
        }
        set k 0
        foreach side {p n n p} {
            if {$half eq "right"} { set side [expr {$side eq "p" ? "n" : "p"}] }
            lappend out ${name}${side}_$half$k $type $l $w [lindex $units $k] \
                [sided $d $side] [sided $g $side] [sided $s $side]
            incr k
        }
    }
    if {$half eq "right"} { return [mirror $out] }
    return $out
}

proc dummy {table rail name} {
    lassign $table first type l w
    return [list $name $type $l $w 1 $rail $rail $rail]
}


# Rows, left to right. Every device of the right half sits at the mirror place of
# its counterpart in the left half, and the CMFB2 switches mirror the CMFB1 ones,
# so that each twin meets the same clock drops in the same places.
set gap(n) 1.6
set gap(p) 2.0
set left_n [concat [nmos_switches $cmfb_left] [nmos_switches [sided $switches p]] \
    [dummy $pair_n vss DN_left] [quads $pair_n left] $shorts_n]
set right_n [concat [opposite $shorts_n] [quads $pair_n right] [dummy $pair_n vss DN_right] \
    [mirror [nmos_switches [sided $switches n]]] [mirror [nmos_switches $cmfb_right]]]
set left_p [concat [pmos_switches $cmfb_left] [pmos_switches [sided $switches p]] \
    [dummy $pair_p vdd DP_left] [quads $pair_p left] $shorts_p]
set right_p [concat [opposite $shorts_p] [quads $pair_p right] [dummy $pair_p vdd DP_right] \
    [mirror [pmos_switches [sided $switches n]]] [mirror [pmos_switches $cmfb_right]]]

proc width {table row} {
    set total 0
    foreach {name type l w nf d g s} $table { set total [expr {$total + [span $l $nf] + $::gap($row)}] }
    return $total
}

proc row {row table x dir} {
    foreach {name type l w nf d g s} $table {
        mos $name sky130_fd_pr__$type $l $w $nf $x $row $dir $d $g $s
        set x [expr {$x + [span $l $nf] + $::gap($row)}]
    }
}

# Bus order in the channel, bottom up; a slash shares one height between halves.
# P~N is a twisted pair on two heights: P runs low and N high in the left half,
# and they swap on the axis. Each twin then meets every neighbour over one half,
# and its drops in one half mirror those of the other twin in the other half, so
# both meet every line with the same capacitance. Plain buses in mirror order gave
# the twins different neighbours (gp1p met vcn where gp1n met vcp) and drops of
# different lengths, and a few tenths of a femtofarad of difference on gp1 from a
# clock is already a millivolt of output offset.
# Adjacent pairs are ordered so that the nets next to each other are of one side.
# The outputs sit next to the cascode sources, which their Cc ties to them anyway,
# and never next to x1, where a bus-long Miller capacitance would slow the loop,
# nor next to the summing nodes. NET* is a shield that runs as far as the buses on
# either side: vcn parts gp1 from gp2 over their whole length, because 14.6 fF
# from gp2 to gp1 fed stage 1's own output back to its PMOS input and cost 10 dB
# of gain, and the same coupling from the other side is positive feedback.
# NET@LAYER takes only the pins of NET on that layer. The CLS1 refresh plates r1pb
# and r1nb float into gp1 in phi1 and carry the charge that wiring coupled to them
# at the end of phi2; each of their switch drops that crossed the output, x1 and
# gp2 buses brought a residue-dependent charge and with it a memory of past
# conversions. Their nmos pins now join on a bus below the channel, which crosses
# only the drops of their own switches, and one drop links it to the upper bus.
set buses {
    r1pb@m2/r1nb@m2
    phi1 phi2 pre phi1_b phi2_b pre_b vcmo
    outp~outn spn~spp snp~snn x1n~x1p gp2p~gp2n vcn* gp1p~gp1n inn~inp vcp
    vcmi vbp1 vbn2 vbp2 vctl1 vctl2 cm1s cm1g gc1 cm2s cm2g gc2
    r1pa/r1na r1pb@m4/r1nb@m4 r2pa/r2na r2pb/r2nb r3pa/r3na r3pb/r3nb r4pa/r4na r4pb/r4nb r5a/r6a r5b/r6b
}

# floor plan
set rowy(n) 0.0
set channel 8.0
set pitch_bus 1.0
set levels [expr {[llength $buses] + [llength [lsearch -all $buses *~*]]}]
set channel_top [expr {$channel + ($levels - 1) * $pitch_bus + 0.5}]
# both rows keep clear of the axis, where the twisted pairs cross
set axis 1.2
set ring_n_low -1.2
set ring_n_high 6.8
set ring_p_low [expr {$channel_top + 1.1}]
set rowy(p) [expr {$ring_p_low + 1.23 - 0.5}]
set ring_p_high [expr {$ring_p_low + 1.23 + 6.5}]
set tap(n,source) $ring_n_low
set tap(n,gate) $ring_n_high
set tap(p,source) $ring_p_high
set tap(p,gate) $ring_p_low

# transistor rows
foreach r {n p} {
    set half($r) [expr {max([width [set left_$r] $r], [width [set right_$r] $r]) + $axis}]
    row $r [set left_$r] [expr {-[width [set left_$r] $r] + $gap($r) / 2.0 - $axis}] 1
    row $r [set right_$r] [expr {$gap($r) / 2.0 + $axis}] -1
}

# guard rings and well
set edge_n [expr {$half(n) + 1.2}]
set edge_p [expr {$half(p) + 1.2}]
ring psd psc -$edge_n $ring_n_low $edge_n $ring_n_high
ring nsd nsc -$edge_p $ring_p_low $edge_p $ring_p_high
rect nwell [expr {-$edge_p - 0.8}] [expr {$ring_p_low - 0.8}] [expr {$edge_p + 0.8}] [expr {$ring_p_high + 0.8}]

# capacitor columns: name top bottom units; the n half mirrors the p half
set caps_above {
    CLS1% in% gp1% 3
    CR1% r1%a r1%b 3
    CLS2%1 x1% gp2% 3
    CLS2%2 x1% gp2% 3
    CR2% r2%a r2%b 2
    CS1%1 x1% cm1s 3
    CS1%2 x1% cm1s 3
    CR3% r3%a r3%b 2
}
set caps_below {
    CCN% out% sn% 2
    CCP% out% sp% 1
    CS2%1 out% cm2s 3
    CS2%2 out% cm2s 3
    CR4% r4%a r4%b 2
}
set caps_left {
    CLSC1a cm1g gc1 3
    CLSC1b cm1g gc1 3
    CR5 r5a r5b 2
}
set caps_right {
    CLSC2a cm2g gc2 3
    CLSC2b cm2g gc2 3
    CLSC2c cm2g gc2 3
    CR6 r6a r6b 3
}

# The generator's column is 9.58 um wide, with the top-plate stub 4.06 um and the
# bottom-plate stub 9.32 um from its left edge. The lower row is shifted by 2.5 um
# so that no drop from above lines up with one from below.
set inner [expr {max($edge_n, $edge_p) + 3.0}]
set column 10.78
set above_y [expr {$channel_top + 1.0}]
set below_top [expr {$channel - 1.5}]
foreach {side sign list_below} [list p -1 [concat [sided $caps_below p] $caps_left] \
                                     n 1 [concat [sided $caps_below n] $caps_right]] {
    set k 0
    foreach {name top bottom units} [sided $caps_above $side] {
        set x [expr {$sign > 0 ? $inner + $k * $column : -$inner - 9.58 - $k * $column}]
        mim $name $top $bottom $units $x $above_y above [expr {$sign > 0}]
        incr k
    }
    set k 0
    foreach {name top bottom units} $list_below {
        set x [expr {$sign > 0 ? $inner + 2.5 + $k * $column : -$inner - 12.08 - $k * $column}]
        mim $name $top $bottom $units $x [expr {$below_top - $units * 9.32}] below [expr {$sign > 0}]
        incr k
    }
}

# one bus piece with the drops of the pins given
proc bus {part y pins x0 x1} {
    set xs {}
    foreach item $pins {
        lassign $item x yp layer width
        drop $layer $x $yp $y $width
        if {$layer eq "m2"} { square via2 $x $y 0.14 } else { square via3 $x $y 0.16 }
        lappend xs $x
    }
    set left [expr {$x0 eq "" ? [tcl::mathfunc::min {*}$xs] - 0.3 : $x0}]
    set right [expr {$x1 eq "" ? [tcl::mathfunc::max {*}$xs] + 0.3 : $x1}]
    rect m3 $left [expr {$y - 0.22}] $right [expr {$y + 0.22}]
    set ::busx($part) [list $left $right]
    set ::busy($part) $y
    set ::label([lindex [split $part @] 0]) [list [expr {$left + 0.04}] $y]
}

# Twisted pair: the low net steps up on metal3 at the axis, and the high net
# bridges over that step on metal4 between two vias clear of it. In each half
# both buses run as far as the farther of the two, so that a drop of another
# net crosses both twins or neither. A switch drop of gp1 or inp that crossed
# only the output bus of its own side fed the output back in phase to the input
# and gave the OTA alone a negative DC gain.
proc twisted {low high y0 y1} {
    set reach 0.9
    set middle [expr {($y0 + $y1) / 2.0}]
    foreach net [list $low $high] {
        set sides($net,left) {}
        set sides($net,right) {}
        foreach item $::pins($net) {
            lassign $item x yp layer
            if {abs($x) < ($layer eq "m4" ? $reach + 0.77 : 0.5)} { error "pin of $net at $x is on the axis" }
            lappend sides($net,[expr {$x < 0 ? "left" : "right"}]) $item
        }
        if {$sides($net,left) eq "" || $sides($net,right) eq ""} { error "twisted $net needs pins in both halves" }
    }
    set xs {}
    foreach item [concat $sides($low,left) $sides($high,left) $sides($low,right) $sides($high,right)] {
        lappend xs [lindex $item 0]
    }
    set outer_left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set outer_right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    bus $low $y0 $sides($low,left) $outer_left 0.22
    bus $low:right $y1 $sides($low,right) -0.22 $outer_right
    rect m3 -0.22 [expr {$y0 - 0.22}] 0.22 [expr {$y1 + 0.22}]
    bus $high $y1 $sides($high,left) $outer_left [expr {0.25 - $reach}]
    bus $high:right $y0 $sides($high,right) [expr {$reach - 0.25}] $outer_right
    square via3 -$reach $y1 0.16
    square via3 $reach $y0 0.16
    rect m4 [expr {-$reach - 0.25}] [expr {$middle - 0.25}] [expr {-$reach + 0.25}] [expr {$y1 + 0.25}]
    rect m4 [expr {-$reach - 0.25}] [expr {$middle - 0.25}] [expr {$reach + 0.25}] [expr {$middle + 0.25}]
    rect m4 [expr {$reach - 0.25}] [expr {$y0 - 0.25}] [expr {$reach + 0.25}] [expr {$middle + 0.25}]
}

# outermost pins of the nets of one entry of the bus order
proc extent {entry} {
    set xs {}
    foreach net [split [string map {~ / * ""} $entry] /] {
        foreach item $::pins([lindex [split $net @] 0]) { lappend xs [lindex $item 0] }
    }
    list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
}

# buses with their drops
set level 0
foreach entry $buses index [lsearch -all $buses *] {
    set y [expr {$channel + $level * $pitch_bus}]
    foreach net [split [string map {~ / * ""} $entry] /] {
        if {![info exists pins([lindex [split $net @] 0])]} { error "bus $net has no pins" }
    }
    if {[string match *~* $entry]} {
        lassign [split $entry ~] low high
        twisted $low $high $y [expr {$y + $pitch_bus}]
        incr level 2
        continue
    }

    # a shield runs as far as the buses on either side of it
    if {[string match {*\*} $entry]} {
        set net [string trimright $entry *]
        lassign [extent $net] x0 x1
        foreach side [list [expr {$index - 1}] [expr {$index + 1}]] {
            lassign [extent [lindex $buses $side]] a b
            set x0 [expr {min($x0, $a)}]
            set x1 [expr {max($x1, $b)}]
        }
        bus $net $y $pins($net) $x0 $x1
        incr level
        continue
    }

    foreach part [split $entry /] {
        lassign [split $part @] net only
        set chosen {}
        foreach item $pins($net) {
            if {$only eq "" || [lindex $item 2] eq $only} { lappend chosen $item }
        }
        bus $part $y $chosen "" ""
    }
    incr level
}

# the one link of each bus split by layer: its outermost nmos drop continues to the upper bus
foreach part [array names busy *@m4] {
    set net [lindex [split $part @] 0]
    if {![info exists busy($net@m2)]} { error "bus $part has no nmos part to link to" }
    set far {}
    foreach item $pins($net) {
        lassign $item x yp layer width
        if {$layer eq "m2" && ($far eq "" || abs($x) > abs([lindex $far 0]))} { set far $item }
    }
    lassign $far x yp layer width
    set y $busy($net@m4)
    drop m2 $x $busy($net@m2) $y $width
    square via2 $x $y 0.14
    lassign $busx($net@m4) x0 x1
    rect m3 [expr {min($x - 0.3, $x0)}] [expr {$y - 0.22}] [expr {max($x + 0.3, $x1)}] [expr {$y + 0.22}]
}
foreach net [array names pins] {
    if {![info exists label($net)]} { error "net $net has no bus" }
}

# labels; the ports keep the schematic order
set ports {vdd vss inp inn outp outn phi1 phi1_b phi2 phi2_b pre pre_b vcmi vbp1 vbn2 vbp2
    vcn vcp vcmo vctl1 vctl2 cm1s cm1g cm2s cm2g}
set label(vss) [list 0 [expr {$ring_n_low - 0.15}]]
set label(vdd) [list 0 [expr {$ring_p_high + 0.15}]]
set index 1
foreach net $ports {
    lassign $label($net) x y
    box values [coordinate $x] [coordinate $y] [coordinate $x] [coordinate $y]
    label $net c [expr {$net in {vss vdd} ? "metal1" : "metal3"}]
    port make $index
    incr index
}
foreach net {gp1p gp1n gp2p gp2n gc1 gc2 x1p x1n} {
    lassign $label($net) x y
    box values [coordinate $x] [coordinate $y] [coordinate $x] [coordinate $y]
    label $net c metal3
}

select top cell
puts "ota bounding box [box values]"
file mkdir build/layout
gds write build/layout/ota.gds
quit -noprompt
