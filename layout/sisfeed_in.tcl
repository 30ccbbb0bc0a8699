# sisfeed_in's layout for Magic (make layout): rows of kit devices, m3 channels, m4 risers and spines

set P 0.5          ;# m3 track and m4 riser pitch
set W 0.2          ;# m3, m4 wire width
array set term {}  ;# net -> list of {x y channel}: riser feet
array set chan {}  ;# channel -> {ybot nets}
set rowx 0

proc um {v} { return "${v}um" }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
# a via between metal n and n+1; the lower metal along x, the upper along y (o h), or swapped (o v)
proc via {n x y {o h}} {
    set a 0.15; set b 0.1
    if {$o eq "v"} { set a 0.1; set b 0.15 }
    rect metal$n [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
    rect metal[expr {$n+1}] [expr {$x-$b}] [expr {$y-$a}] [expr {$x+$b}] [expr {$y+$a}]
    rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# stacked vias from metal n1 to n2 with 0.4 um pads on every metal between (minimum area)
proc stack {n1 n2 x y} {
    for {set n $n1} {$n < $n2} {incr n} {
        rect metal$n [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }
    rect metal$n2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc hwire {layer x1 x2 y} { rect $layer $x1 [expr {$y-$::W/2}] $x2 [expr {$y+$::W/2}] }
proc vwire {layer x y1 y2} { rect $layer [expr {$x-$::W/2}] $y1 [expr {$x+$::W/2}] $y2 }

proc place {cell name x y {orient {}}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} { getcell $cell child 0 0 } else { getcell $cell $orient child 0 0 }
    identify $name
    select cell $name
    return [box values]
}
proc labelxy {inst lab} {
    findlabel $inst/$lab
    set b [box values]
    return [list [expr {([lindex $b 0]+[lindex $b 2])/2.0}] [expr {([lindex $b 1]+[lindex $b 3])/2.0}]]
}
proc tap {net x y} { lappend ::term($net) [list $x $y $::row] }

# a MOS at the row's next place, pins d g s b, each on an m3 strap
proc mos {name type w l nf d g s b {orient {}}} {
    set wf [expr {double($w)/$nf}]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type w $wf l $l nf $nf m 1 guard 1 \
        topc 1 botc 1 gtc 0 gbc 1 glc 1 grc 1 full_metal 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100]
    load $::top
    # size: place at the origin of the row, then move to abut
    set bb [place $cell $name 0 0 $orient]
    set hw [expr {-[lindex $bb 0]}]
    set hr [lindex $bb 2]
    set hb [expr {-[lindex $bb 1]}]
    select cell $name
    delete
    # nwells of other nets, and nwell beside an nmos ring, keep 2 um apart
    if {$::last ne "" && $::last ne "$type$b" && ($type eq "pmos" || [string match pmos* $::last])} {
        set ::rowx [expr {$::rowx + $::dir*(2.0 - $::gap)}]
    }
    set ::last "$type$b"
    set x0 [expr {$::dir > 0 ? $::rowx + $hw : $::rowx - $hr}]
    set yc [expr {$::rowy + 0.6 + $hb}]
    set bb [place $cell $name $x0 $yc $orient]
    set xl [lindex $bb 0]; set yb [lindex $bb 1]; set xr [lindex $bb 2]; set yt [lindex $bb 3]
    set ::rowx [expr {$::dir > 0 ? $xr + $::gap : $xl - $::gap}]
    if {$yt > $::rowtop} { set ::rowtop $yt }
    # finger strips: even strips drains, odd strips sources
    if {$nf == 1} {
        set xd [lindex [labelxy $name D] 0]; set xs [lindex [labelxy $name S] 0]
        set strips [list $xd $xs]
    } else {
        set x0s [lindex [labelxy $name D0] 0]; set p [expr {[lindex [labelxy $name S1] 0] - $x0s}]
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$x0s + $k*$p}] }
    }
    set o [expr {max(0.21, $wf/4.0)}]
    set ys [expr {$yc - $o}]; set yd [expr {$yc + $o}]
    set a [expr {$xl + 0.1}]; set z [expr {$xr - 0.1}]
    hwire metal3 $a $z $ys
    hwire metal3 $a $z $yd
    set k 0
    foreach x $strips {
        if {$k % 2 == 0} { via 2 $x $yd v } else { via 2 $x $ys v }
        incr k
    }
    # gate: m1 from the top gate strap up past the ring
    set gy [lindex [labelxy $name G] 1]
    set yg [expr {$yt + 0.45}]
    rect metal1 [expr {$x0-0.1}] $gy [expr {$x0+0.1}] $yg
    stack 1 3 $x0 $yg
    hwire metal3 $a $z $yg
    # ring: m1 from the bottom ring side down below the device
    set by [lindex [labelxy $name B] 1]
    set yr [expr {$yb - 0.45}]
    rect metal1 [expr {$x0-0.15}] $yr [expr {$x0+0.15}] $by
    stack 1 3 $x0 $yr
    hwire metal3 $a $z $yr
    if {$yg + 0.1 > $::rowtop} { set ::rowtop [expr {$yg + 0.1}] }
    # risers, 0.5 um apart about the centre
    set i 0
    set order [list $b $s $d $g]; set ys4 [list $yr $ys $yd $yg]
    if {$orient eq "h"} { set order [lreverse $order]; set ys4 [lreverse $ys4] }
    foreach net $order y $ys4 {
        set x [expr {$x0 + ($i - 1.5)*$::P}]
        via 3 $x $y
        tap $net $x $y
        incr i
    }
}

# an rhigh of w x l lying along x, pins a b (body on the substrate, VSS)
proc res {name w l a b} {
    set cell [magic::gencell_makecell sg13g2::rhigh w $w l $l m 1 nx 1 bar 0 guard 0 vias 1]
    load $::top
    set bb [place $cell $name 0 0 90]
    set hw [expr {-[lindex $bb 0]}]
    set hb [expr {-[lindex $bb 1]}]
    select cell $name; delete
    set ::last ""
    set x0 [expr {$::rowx + $hw}]
    set bb [place $cell $name $x0 [expr {$::rowy + 0.6 + $hb}] 90]
    set ::rowx [expr {[lindex $bb 2] + $::gap}]
    foreach pin {R1 R2} net [list $a $b] {
        lassign [labelxy $name $pin] x y
        stack 2 4 $x $y
        tap $net $x $y
    }
    if {[lindex $bb 3] > $::rowtop} { set ::rowtop [lindex $bb 3] }
}

# a cap_cmim of w x l: top plate (a) by a tab to the left, bottom plate (b) to the right
proc cap {name w l a b} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    load $::top
    set hx [expr {$w/2.0 + 0.6}]
    set ::last ""
    set x0 [expr {$::rowx + $hx + 3.0}]
    set yc [expr {$::rowy + $l/2.0 + 0.6}]
    set bb [place $cell $name $x0 $yc]
    # bottom plate tab
    set xb [expr {$x0 + $hx + 0.5}]
    rect metal5 [expr {$x0 + $hx - 0.1}] [expr {$yc - 0.5}] [expr {$xb + 0.3}] [expr {$yc + 0.5}]
    stack 3 5 $xb $yc
    # top plate tab
    set xt [expr {$x0 - $hx - 1.4}]
    rect metal6 [expr {$x0 - $w/2.0 + 0.5}] [expr {$yc - 0.82}] [expr {$xt - 0.82}] [expr {$yc + 0.82}]
    rect metal5 [expr {$xt - 0.45}] [expr {$yc - 0.45}] [expr {$xt + 0.45}] [expr {$yc + 0.45}]
    rect via5 [expr {$xt - 0.31}] [expr {$yc - 0.31}] [expr {$xt + 0.31}] [expr {$yc + 0.31}]
    stack 3 5 $xt $yc
    tap $a $xt $yc
    tap $b $xb $yc
    set ::rowx [expr {$xb + 1.0 + $::gap}]
    set t [expr {$yc + $l/2.0 + 0.6}]
    if {$t > $::rowtop} { set ::rowtop $t }
}

# rows: a row starts at y, devices placed left to right from x0; its channel lies above it
proc row {y {x0 0} {gap 0.7}} {
    incr ::row
    set ::rowy $y
    set ::rowx $x0
    set ::rowtop $y
    set ::gap $gap
    set ::dir 1
    set ::last ""
}
# mirrored rows: from the pair's axis outwards, to the left (-1) or to the right (1)
proc side {dir} {
    set ::dir $dir
    set ::rowx [expr {$::axis + $dir*$::gap/2.0}]
    set ::last ""
}
# the channel above the row: an m3 track a net; a pair's two side by side between vss shields
proc channel {} {
    set nets {}
    set xs {}
    foreach net [array names ::term] {
        foreach t $::term($net) {
            if {[lindex $t 2] != $::row} continue
            if {[lsearch $nets $net] < 0} { lappend nets $net }
            lappend xs [lindex $t 0]
        }
    }
    set ::rowext($::row) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    set order {}
    foreach pair $::pairs {
        set here {}
        foreach net $pair { if {[lsearch $nets $net] >= 0} { lappend here $net } }
        if {$here ne ""} { lappend order VSS {*}$here }
    }
    lappend order VSS
    foreach net [lsort $nets] { if {[lsearch $order $net] < 0} { lappend order $net } }
    set ybot [expr {$::rowtop + 0.6}]
    set i 0
    foreach net $order {
        lappend ::chan($::row,$net) [expr {$ybot + $i*$::P}]
        incr i
    }
    foreach net $nets {
        set yt [lindex $::chan($::row,$net) 0]
        foreach t $::term($net) {
            lassign $t x y r
            if {$r != $::row} continue
            vwire metal4 $x [expr {$y-0.15}] [expr {$yt+0.15}]
            via 3 $x $yt
        }
    }
    return [expr {$ybot + [llength $order]*$::P + 0.6}]
}
# spines: an m4 wire in the left margin for each net on more than one track; pairs between vss
proc spines {xmargin} {
    set nets {}
    foreach k [array names ::chan] { lappend nets [lindex [split $k ,] 1] }
    set order {}
    foreach pair $::pairs {
        set here {}
        foreach net $pair { if {[lsearch $nets $net] >= 0} { lappend here $net } }
        if {$here ne ""} { lappend order VSS {*}$here }
    }
    lappend order VSS
    foreach net [lsort -unique $nets] { if {[lsearch $order $net] < 0} { lappend order $net } }
    set i 0
    foreach net $order {
        set tracks {}
        foreach k [array names ::chan "*,$net"] {
            set r [lindex [split $k ,] 0]
            foreach yt $::chan($k) { lappend tracks [list $r $yt] }
        }
        if {[llength $tracks] > 1 || [lsearch $::ports $net] >= 0} {
            set x [expr {$xmargin + $i*$::P}]
            set ::spine($net) $x
            set ys {}
            foreach t $tracks {
                lassign $t r yt
                hwire metal3 [expr {$x-0.15}] [expr {[lindex $::rowext($r) 1]+0.15}] $yt
                via 3 $x $yt
                lappend ys $yt
            }
            set y1 [expr {[tcl::mathfunc::min {*}$ys]-0.15}]
            vwire metal4 $x $y1 [expr {max([tcl::mathfunc::max {*}$ys]+0.15, $y1+0.8)}]
            if {![info exists ::port($net)]} { set ::port($net) [list $x [lindex $ys 0]] }
            incr i
        } else {
            lassign [lindex $tracks 0] r yt
            lassign $::rowext($r) x1 x2
            hwire metal3 [expr {$x1-0.15}] [expr {$x2+0.15}] $yt
        }
    }
}
# ports on their spines' m4, in the order of the schematic's subcircuit line
proc ports {} {
    set n 1
    foreach net $::ports {
        lassign $::port($net) x y
        box [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
        label $net c metal4
        select area label
        port make $n
        incr n
    }
}

# ==== sisfeed_in
set top sisfeed_in
set ports {VDD VSS INP INN CLK OUTP OUTN IBIAS VCM}
set pairs {{INP INN} {g1 g2} {fa fb} {OUTP OUTN} {nsp nsn} {psp psn} {ta tb} {ga gb} {gnp gnn}
           {gpp gpn} {pi1 pi2} {pi1b pi2b} {pd1 pd2} {pd1b pd2b} {pd1d pd2d} {csa csc} {csb csd}
           {kd1 kd2} {e1 e2} {f1 f2} {ks1 ks2}}
set row 0
load $top

# ---- nmos: folding-node sinks interdigitated ABBAABBA about the pair's axis, booster loads, bias
set axis 80
row 0
side -1
mos MN1b nmos 13 4 1 fa vbn VSS VSS
mos MN2b nmos 13 4 1 fb vbn VSS VSS
mos MN2a nmos 13 4 1 fb vbn VSS VSS
mos MN1a nmos 13 4 1 fa vbn VSS VSS
mos MN4a nmos 13 2 1 fb vcmfb VSS VSS
mos MN3a nmos 13 2 1 fa vcmfb VSS VSS
mos MA7 nmos 1 4 1 gpp vbn VSS VSS
mos MB4 nmos 4 4 1 vbc vbn VSS VSS
mos MB3 nmos 4 4 1 vbn vbn VSS VSS
side 1
mos MN1c nmos 13 4 1 fa vbn VSS VSS h
mos MN2c nmos 13 4 1 fb vbn VSS VSS h
mos MN2d nmos 13 4 1 fb vbn VSS VSS h
mos MN1d nmos 13 4 1 fa vbn VSS VSS h
mos MN4b nmos 13 2 1 fb vcmfb VSS VSS h
mos MN3b nmos 13 2 1 fa vcmfb VSS VSS h
mos MA8 nmos 1 4 1 gpn vbn VSS VSS h
set y [channel]

# ---- nmos: cascodes, folding-node demodulator, booster chopper, boosters; mirrored about the axis
row $y
side -1
mos MC1 nmos 40 1 4 OUTP gnp nsp VSS
mos SF3 nmos 4 0.45 1 fa pd2 nsp VSS
mos SF1 nmos 4 0.45 1 fa pd1 nsn VSS
mos SG3 nmos 1 0.45 1 ga pd2 gnp VSS
mos SG1 nmos 1 0.45 1 ga pd1 gnn VSS
mos MA1 nmos 40 4 4 ga fa VSS VSS
side 1
mos MC2 nmos 40 1 4 OUTN gnn nsn VSS h
mos SF4 nmos 4 0.45 1 fb pd2 nsn VSS h
mos SF2 nmos 4 0.45 1 fb pd1 nsp VSS h
mos SG4 nmos 1 0.45 1 gb pd2 gnn VSS h
mos SG2 nmos 1 0.45 1 gb pd1 gnp VSS h
mos MA2 nmos 40 4 4 gb fb VSS VSS h
set y [channel]

# ---- input chopper, mirrored about the pair's axis (g1 side left, g2 side right)
row $y
side -1
mos SI4N nmos 10 0.45 2 INN pi2 g1 VSS
mos SI1N nmos 10 0.45 2 INP pi1 g1 VSS
mos SI4P pmos 20 0.45 4 INN pi2b g1 VDD
mos SI1P pmos 20 0.45 4 INP pi1b g1 VDD
side 1
mos SI3N nmos 10 0.45 2 INP pi2 g2 VSS h
mos SI2N nmos 10 0.45 2 INN pi1 g2 VSS h
mos SI3P pmos 20 0.45 4 INP pi2b g2 VDD h
mos SI2P pmos 20 0.45 4 INN pi1b g2 VDD h
set y [channel]

# ---- input pair: common centroid ABBA / BAAB, dummies at both ends, in the tail's nwell
row $y
side -1
mos M2a pmos 200 0.5 10 fb g2 tail tail
mos M1a pmos 200 0.5 10 fa g1 tail tail
mos MY1 pmos 40 0.5 2 tail tail tail tail
side 1
mos M2b pmos 200 0.5 10 fb g2 tail tail h
mos M1b pmos 200 0.5 10 fa g1 tail tail h
mos MY2 pmos 40 0.5 2 tail tail tail tail h
set y [channel]
row $y
side -1
mos M1c pmos 200 0.5 10 fa g1 tail tail
mos M2c pmos 200 0.5 10 fb g2 tail tail
mos MY3 pmos 40 0.5 2 tail tail tail tail
side 1
mos M1d pmos 200 0.5 10 fa g1 tail tail h
mos M2d pmos 200 0.5 10 fb g2 tail tail h
mos MY4 pmos 40 0.5 2 tail tail tail tail h
set y [channel]

# ---- pmos: bias, tail and its cascode
row $y
mos MB1 pmos 8 2 2 IBIAS IBIAS VDD VDD
mos MB2 pmos 8 2 2 vbn IBIAS VDD VDD
mos MB5 pmos 1 1 1 vbc vbc VDD VDD
mos MT2 pmos 192 0.5 24 tail vbc tc VDD
mos MT1a pmos 192 2 24 tc IBIAS VDD VDD
mos MT1b pmos 192 2 24 tc IBIAS VDD VDD
set y [channel]

# ---- pmos: top sources ABBAAB|BAABBA, their demodulator, regulated cascodes and boosters, mirrored
row $y
proc sources {o} {
    foreach {n a} {a tb b ta c ta d tb e tb f ta} {
        if {$a eq "ta"} { mos MP1$n$o pmos 4 2 1 ta IBIAS VDD VDD $o } else { mos MP2$n$o pmos 4 2 1 tb IBIAS VDD VDD $o }
    }
}
side -1
sources {}
mos MC3 pmos 80 1 8 OUTP gpp psp VDD
mos ST3 pmos 4 0.45 1 ta pd2b psn VDD
mos ST1 pmos 4 0.45 1 ta pd1b psp VDD
mos MA3 pmos 8 8 1 ga IBIAS VDD VDD
mos MA5 pmos 4 2 1 gpp psp VDD VDD
side 1
sources h
mos MC4 pmos 80 1 8 OUTN gpn psn VDD h
mos ST4 pmos 4 0.45 1 tb pd2b psp VDD h
mos ST2 pmos 4 0.45 1 tb pd1b psn VDD h
mos MA4 pmos 8 8 1 gb IBIAS VDD VDD h
mos MA6 pmos 4 2 1 gpn psn VDD VDD h
set y [channel]

# ---- cmfb: sense pairs in their own nwells, their sources, diode and mirror
row $y
mos MF5 pmos 4 2 1 csa IBIAS VDD VDD
mos MF1 pmos 10 1 1 cmx OUTP csa csa
mos MF2 pmos 10 1 1 vcmfb VCM csb csb
mos MF6 pmos 4 2 1 csb IBIAS VDD VDD
mos MF12 pmos 8 2 2 vcmfb IBIAS VDD VDD
mos MF8 pmos 4 2 1 csd IBIAS VDD VDD h
mos MF4 pmos 10 1 1 vcmfb VCM csd csd h
mos MF3 pmos 10 1 1 cmx OUTN csc csc h
mos MF7 pmos 4 2 1 csc IBIAS VDD VDD h
mos MF9 nmos 2 2 1 vcmfb vcmfb VSS VSS
mos MF11 nmos 2 2 1 vcmfb cmx VSS VSS
mos MF10 nmos 2 2 1 cmx cmx VSS VSS
set y [channel]

# ---- y1 clamp: pmos
row $y
mos MKA4 pmos 4 2 1 kx kx VDD VDD
mos MKA5 pmos 4 2 1 ko kx VDD VDD
mos MKR2 pmos 8 2 2 kp kp VDD VDD
mos MKR3 pmos 8 2 2 vbk kp VDD VDD
mos MK13 pmos 120 1 12 OUTP e1 VDD VDD
mos MK15 pmos 1 1 1 f1 e1 VDD VDD
mos MK11 pmos 1 1 1 e1 e1 VDD VDD
mos MK7 pmos 4 1 1 e1 kd1 VDD VDD
mos MK5 pmos 4 1 1 kd1 kd1 VDD VDD
mos MK6 pmos 4 1 1 kd2 kd2 VDD VDD h
mos MK8 pmos 4 1 1 e2 kd2 VDD VDD h
mos MK12 pmos 1 1 1 e2 e2 VDD VDD h
mos MK16 pmos 1 1 1 f2 e2 VDD VDD h
mos MK14 pmos 120 1 12 OUTN e2 VDD VDD h
set y [channel]

# ---- y1 clamp: nmos
row $y
mos MKA1 nmos 4 2 1 kx VCM kt VSS
mos MKA2 nmos 4 2 1 ko kr kt VSS
mos MKA3 nmos 2 4 1 kt vbn VSS VSS
mos MKR1 nmos 8 2 1 kp ko kr VSS
mos MKR4 nmos 4 4 1 vbk vbk VSS VSS
mos MK19 nmos 120 1 12 OUTN f1 VSS VSS
mos MK21 nmos 1 20 1 f1 vbk VSS VSS
mos MK17 nmos 1 1 1 f1 f1 VSS VSS
mos MK9 nmos 2 4 1 e1 vbk VSS VSS
mos MK3 nmos 4 4 1 ks1 vbk VSS VSS
mos MK1 nmos 40 1 4 kd1 OUTP ks1 VSS
mos MK2 nmos 40 1 4 kd2 OUTN ks2 VSS h
mos MK4 nmos 4 4 1 ks2 vbk VSS VSS h
mos MK10 nmos 2 4 1 e2 vbk VSS VSS h
mos MK18 nmos 1 1 1 f2 f2 VSS VSS h
mos MK22 nmos 1 20 1 f2 vbk VSS VSS h
mos MK20 nmos 120 1 12 OUTP f2 VSS VSS h
set y [channel]

# ---- clock buffer: nmos, then pmos
row $y
mos MD1 nmos 1 0.45 1 ck0b CLK VSS VSS
mos MD3 nmos 1 0.45 1 ck1 ck0b VSS VSS
mos MD5 nmos 1 0.45 1 na ck0b VSS VSS
mos MD6 nmos 1 0.45 1 na pi2 VSS VSS
mos MD13 nmos 2 0.45 1 pi1b na VSS VSS
mos MD15 nmos 2 0.45 1 pi1 pi1b VSS VSS
mos MD9 nmos 1 0.45 1 nb ck1 VSS VSS
mos MD10 nmos 1 0.45 1 nb pi1 VSS VSS
mos MD17 nmos 2 0.45 1 pi2b nb VSS VSS
mos MD19 nmos 2 0.45 1 pi2 pi2b VSS VSS
mos ME1 nmos 2 0.45 1 ma ck0b ma1 VSS
mos ME2 nmos 2 0.45 1 ma1 pd2d VSS VSS
mos ME9 nmos 2 0.45 1 pd1b ma VSS VSS
mos ME11 nmos 2 0.45 1 pd1 pd1b VSS VSS
mos ME5 nmos 2 0.45 1 mb ck1 mb1 VSS
mos ME6 nmos 2 0.45 1 mb1 pd1d VSS VSS
mos ME13 nmos 2 0.45 1 pd2b mb VSS VSS
mos ME15 nmos 2 0.45 1 pd2 pd2b VSS VSS
set y [channel]
row $y
mos MD2 pmos 2.5 0.45 1 ck0b CLK VDD VDD
mos MD4 pmos 2.5 0.45 1 ck1 ck0b VDD VDD
mos MD7 pmos 5 0.45 1 na1 ck0b VDD VDD
mos MD8 pmos 5 0.45 1 na pi2 na1 VDD
mos MD14 pmos 5 0.45 1 pi1b na VDD VDD
mos MD16 pmos 5 0.45 1 pi1 pi1b VDD VDD
mos MD11 pmos 5 0.45 1 nb1 ck1 VDD VDD
mos MD12 pmos 5 0.45 1 nb pi1 nb1 VDD
mos MD18 pmos 5 0.45 1 pi2b nb VDD VDD
mos MD20 pmos 5 0.45 1 pi2 pi2b VDD VDD
mos ME3 pmos 2.5 0.45 1 ma ck0b VDD VDD
mos ME4 pmos 2.5 0.45 1 ma pd2d VDD VDD
mos ME10 pmos 5 0.45 1 pd1b ma VDD VDD
mos ME12 pmos 5 0.45 1 pd1 pd1b VDD VDD
mos ME7 pmos 2.5 0.45 1 mb ck1 VDD VDD
mos ME8 pmos 2.5 0.45 1 mb pd1d VDD VDD
mos ME14 pmos 5 0.45 1 pd2b mb VDD VDD
mos ME16 pmos 5 0.45 1 pd2 pd2b VDD VDD
set y [channel]

# ---- resistors (rhigh, body on the substrate)
row $y
res RF1 0.5 60 csa csb
res RF2 0.5 60 csc csd
res RE1 0.5 7 pd1 pd1d
res RE2 0.5 7 pd2 pd2d
set y [channel]
row $y
res RKR 0.5 98 kr VSS
res RK1 0.5 70 ks1 ks2
set y [channel]

# ---- capacitors (cap_cmim)
row $y
cap CA1 6 6 gnp VSS
cap CA2 6 6 gnn VSS
cap CA3 6 6 gpp VDD
cap CA4 6 6 gpn VDD
cap CE1 8 8 pd1d VSS
cap CE2 8 8 pd2d VSS
cap CKR 14 14 ko VSS
set y [channel]
row $y
cap CCM1 64 64 OUTP VSS
cap CCM2 64 64 OUTN VSS
set y [channel]

spines -40
ports
select top cell
writeall force
gds write sisfeed_in.gds
