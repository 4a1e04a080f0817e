# ormflux_comparator, drawn from the kit's Magic device generators into
# ormflux_comparator.magic.gds (make layout runs it in build/layout)

# Devices as in the schematic: type, drain, gate, source, total w, l, ng (um)
set devices {
    MENP   pmos EN_B      EN        VDD    0.3  0.13  1
    MENN   nmos EN_B      EN        VSS    0.3  0.13  1
    MBIAS  nmos IBIAS_CMP IBIAS_CMP VSSA   1.2  2     1
    MPASS  nmos IBIAS_CMP EN        NBIAS  0.3  0.13  1
    MCLAMP nmos NBIAS     EN_B      VSS    0.3  0.13  1
    MTAIL  nmos TAIL      NBIAS     VSSA   10   2     10
    MCTAIL nmos CTAIL     NBIAS     VSSA   4    2     4
    MRTAIL nmos RTAIL     NBIAS     VSSA   3    2     3
    MSW1   pmos IN1       S         VIN    0.3  0.5   1
    MSW2   pmos IN2       S         VREF   0.3  0.5   1
    MSW3   pmos IN2       S_B       VIN    0.3  0.5   1
    MSW4   pmos IN1       S_B       VREF   0.3  0.5   1
    MIN1   nmos PA        IN1       TAIL   2    0.5   2
    MIN2   nmos PB        IN2       TAIL   2    0.5   2
    MLA    pmos PA        CMFB      VDD    5    0.5   5
    MLB    pmos PB        CMFB      VDD    5    0.5   5
    MCA    nmos CMFB      VREF      CTAIL  1    2     1
    MCB    nmos CMD       CMS       CTAIL  1    2     1
    MCD    pmos CMFB      CMFB      VDD    2    0.5   2
    MCE    pmos CMD       CMD       VDD    2    0.5   2
    MCOFF  pmos CMFB      EN        VDD    0.3  0.13  1
    MIS1   pmos RA        S         PA     0.3  0.13  1
    MIS2   pmos RB        S         PB     0.3  0.13  1
    MIS3   pmos RA        S_B       PB     0.3  0.13  1
    MIS4   pmos RB        S_B       PA     0.3  0.13  1
    MRA    nmos DA        RA        RTAIL  4    1     2
    MRB    nmos DB        RB        RTAIL  4    1     2
    MDA    pmos DA        DA        VDD    1    1     1
    MDB    pmos DB        DB        VDD    1    1     1
    MXA    pmos DA        DB        VDD    0.5  1     1
    MXB    pmos DB        DA        VDD    0.5  1     1
    MLRA   pmos NM        DA        VDD    1    1     1
    MLRN   nmos NM        NM        VSSA   0.5  1     1
    MLRM   nmos LX        NM        VSSA   0.5  1     1
    MLRB   pmos LX        DB        VDD    1    1     1
    MLXEN  pmos LX        EN        VDD    0.3  0.13  1
    MOP    pmos OUT       LX        VDD    0.5  0.13  1
    MON    nmos OUT       LX        VSS    0.3  0.13  1
    MFOOT  nmos VSSA      EN        VSS    2    0.13  2
}

# Sense resistors (inner end first) and capacitors (top plate first): w, l (um).
# RSA and CSA sit left of the capacitors' centre line, RSB and CSB right of it.
set passives {
    RSA rhigh    PA CMS 0.5 360
    RSB rhigh    PB CMS 0.5 360
    CSA cap_cmim PA CMS 4   4
    CSB cap_cmim PB CMS 4   4
}
set segments 8

# Rows from the top. A cell is one diffusion: one device, a pair interleaved
# as A BB AA BB.., single fingers in the order given, or a dummy finger of a
# device's size.
set rows {
    {pmos {MSW1 MSW4 MSW2 MSW3} {MLA MLB} MCD MCE MCOFF MENP}
    {pmos {MIS1 MIS4 MIS2 MIS3} {MDA MDB} {MXA MXB} {MLRA MLRB} MLXEN MOP}
    {nmos dummy:MIN1 {MIN1 MIN2} dummy:MIN2 {MCA MCB} {MRA MRB} {MLRN MLRM} MON}
    {nmos MENN MPASS MCLAMP MFOOT MBIAS MRTAIL MCTAIL}
    {nmos MTAIL}
}

set ports {VIN VREF S S_B IBIAS_CMP EN OUT VDD VSS CMFB PA PB}

# Track order in every channel. The A and B sides mirror each other about
# the rails, which also keep PA and PB apart.
set order {
    IN1 VIN VREF IN2 S S_B EN EN_B
    RA DA PA VDD CMS VSS PB DB RB
    TAIL CTAIL RTAIL NBIAS VSSA IBIAS_CMP CMFB CMD NM LX OUT
}

# Wires are 0.3 um wide on a 0.52 um pitch
set pitch 0.52

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layers x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    foreach layer $layers { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
}

# A kit device placed with its lower left at (x, y); returns its bounding box
proc generate {device name x y params} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $name {*}[dict merge [sg13g2::${device}_defaults] $params]
    select cell $name
    return [box values]
}

proc expect {name box want} {
    foreach got $box value $want {
        if {abs($got - $value) > 0.001} { error "the generator drew $name at {$box}, not {$want}" }
    }
}

# The kit's grid is 5 nm
proc ongrid {what value} {
    if {abs($value * 200 - round($value * 200)) > 1e-6} { error "$what: $value um is off the 5 nm grid" }
    return $value
}

# Drain, gate and source of a finger; a dummy sits on its rail
proc nets {owner} {
    global dev
    lassign [split $owner :] name of
    if {$name eq "dummy"} {
        set rail [expr {[dict get $dev($of) type] eq "pmos" ? "VDD" : "VSS"}]
        return [list $rail $rail $rail]
    }
    dict with dev($name) { return [list $d $g $s] }
}

# Type, finger width and length of a finger
proc finger {owner} {
    global dev
    set name [lindex [split $owner :] end]
    dict with dev($name) { return [list $type [ongrid $name [expr {double($w) / $ng}]] $l] }
}

# Owners of a cell's fingers, their gates, and the nets of the strips beside them
proc fingers {spec} {
    global dev
    if {[llength $spec] == 2} {
        lassign $spec a b
        set count [dict get $dev($a) ng]
        if {[dict get $dev($b) ng] != $count} { error "$a and $b differ in fingers" }
        for {set i 0} {$i < 2 * $count} {incr i} { lappend owners [expr {(($i + 1) / 2) % 2 ? $b : $a}] }
    } elseif {[llength $spec] > 2 || [string match dummy:* $spec]} {
        set owners $spec
    } else {
        set owners [lrepeat [dict get $dev($spec) ng] $spec]
    }
    set gates [lmap owner $owners {lindex [nets $owner] 1}]

    # Neighbouring fingers share a strip, so start with the source if the chain allows
    foreach start {2 0} {
        set strips [list [lindex [nets [lindex $owners 0]] $start]]
        foreach owner $owners {
            lassign [nets $owner] d g s
            set last [lindex $strips end]
            if {$last eq $s} { lappend strips $d } elseif {$last eq $d} { lappend strips $s } else { break }
        }
        if {[llength $strips] > [llength $owners]} { return [list $owners $gates $strips] }
    }
    error "the cell {$spec} cannot share one diffusion"
}

proc ordered {nets} {
    global order
    foreach net $nets { if {$net ni $order} { error "$net has no place in the track order" } }
    return [lmap net $order {expr {$net in $nets ? $net : [continue]}}]
}

proc main {} {
    global devices passives segments rows ports pitch dev
    foreach {name type d g s w l ng} $devices {
        set dev($name) [dict create type $type d $d g $g s $s w $w l $l ng $ng]
        set placed($name) 0
    }
    load ormflux_comparator
    units microns
    snap internal
    drc off

    # The sense network's channel runs along the top
    foreach {name kind inner outer w l} $passives { set passive($name) [list $inner $outer $w $l] }
    lassign $passive(RSA) pa cms
    set pb [lindex $passive(RSB) 0]
    set stubs(sense) {}
    set tracks(sense) {}
    foreach net [ordered [list $pa $pb $cms]] { dict set tracks(sense) $net [expr {-0.15 - [dict size $tracks(sense)] * $pitch}] }
    set channels sense

    # Transistor rows from the top down. Gates go up to a channel of M2 tracks
    # above their row and strips go down to one below it, on M1 stubs.
    set top [expr {-3 * $pitch}]
    set widest 0
    set row 0
    foreach spec $rows {
        set type [lindex $spec 0]
        set rail [expr {$type eq "pmos" ? "VDD" : "VSS"}]
        set cells {}
        set tallest 0
        foreach cell [lrange $spec 1 end] {
            lassign [fingers $cell] owners gates strips
            set size [finger [lindex $owners 0]]
            foreach owner $owners {
                if {[finger $owner] ne $size} { error "the cell {$cell} mixes finger sizes or types" }
                if {![string match dummy:* $owner]} { incr placed($owner) }
            }
            if {[lindex $size 0] ne $type} { error "the cell {$cell} is no $type" }
            lappend cells [list {*}[lrange $size 1 2] $gates $strips]
            set tallest [expr {max($tallest, [lindex $size 1])}]
        }
        set above [ordered [concat {*}[lmap cell $cells {lindex $cell 2}]]]
        set below [ordered [concat $rail {*}[lmap cell $cells {lindex $cell 3}]]]
        set base [expr {$top - [llength $above] * $pitch}]
        set bottom [expr {$base - 0.6 - $tallest}]
        set top [expr {$bottom - 0.2 - [llength $below] * $pitch}]
        foreach net $above { dict set tracks($row,up) $net [expr {$base + 0.15 + [lsearch $above $net] * $pitch}] }
        foreach net $below { dict set tracks($row,down) $net [expr {$bottom - 0.35 - [lsearch $below $net] * $pitch}] }
        set stubs($row,up) {}
        set stubs($row,down) {}
        lappend channels $row,up $row,down

        # Well or substrate ties at both ends
        set x 0
        set gap [expr {$type eq "pmos" ? 1.0 : 0.6}]
        set well [expr {$type eq "pmos" ? 0.31 : 0.18}]
        set edge [expr {$type eq "pmos" ? 0.31 : 0}]
        foreach cell [list tap {*}$cells tap] {
            if {$cell eq "tap"} {
                lassign [expr {$type eq "pmos" ? {nsd nsc} : {psd psc}}] diffusion contact
                rect $diffusion $x $bottom [expr {$x + 0.44}] [expr {$bottom + $tallest}]
                rect $contact [expr {$x + 0.07}] [expr {$bottom + 0.07}] [expr {$x + 0.37}] [expr {$bottom + $tallest - 0.07}]
                lappend stubs($row,down) [list [expr {$x + 0.22}] [expr {$bottom + 0.2}] $rail]
                set right [expr {$x + 0.44}]
                set x [expr {$x + 1.44}]
                continue
            }
            lassign $cell w l gates strips
            set nf [llength $gates]
            set step [expr {$l + 0.38}]
            set name X[incr count]
            set box [generate sg13_lv_$type $name [expr {$x - $edge}] [expr {$bottom - $well}] \
                [list w $w l $l nf $nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]]
            expect $name $box [list [expr {$x - $edge}] [expr {$bottom - $well}] [expr {$x + $nf * $step + 0.3 + $edge}] [expr {$bottom + $w + 0.37}]]
            for {set k 0} {$k <= $nf} {incr k} {
                lappend stubs($row,down) [list [expr {$x + 0.15 + $k * $step}] [expr {$bottom + min(0.2, $w / 2.0)}] [lindex $strips $k]]
            }
            for {set k 0} {$k < $nf} {incr k} {
                lappend stubs($row,up) [list [expr {$x + 0.15 + ($k + 0.5) * $step}] [expr {$bottom + $w + 0.2}] [lindex $gates $k]]
            }
            set x [expr {$x + $nf * $step + 0.3 + $gap}]
        }
        set widest [expr {max($widest, $right)}]
        if {$type eq "pmos"} {
            rect nwell -0.31 [expr {$bottom - 0.31}] [expr {$right + 0.31}] [expr {$bottom + $tallest + 0.31}]
        }
        incr row
    }
    foreach name [array names placed] {
        if {$placed($name) != [dict get $dev($name) ng]} { error "$name has $placed($name) fingers drawn" }
    }

    # Resistor segments in series with both ends of each chain at the top,
    # and the capacitors between the two banks
    set length [ongrid $passive(RSA) [expr {double([lindex $passive(RSA) 3]) / $segments}]]
    set high [expr {-3 * $pitch - 0.1}]
    set low [expr {$high - $length - 0.86}]
    set bank [expr {($segments - 1) * 0.7 + 0.5}]
    set plate [expr {[lindex $passive(CSA) 2] + 1.2}]
    set xb [expr {-1.5 - $bank}]
    set xc [expr {$xb - 0.8 - $plate}]
    set xa [expr {$xc - 0.8 - $plate - $bank}]
    foreach name {RSA RSB} origin [list $xa $xb] ends [list [list $cms $pa] [list $pb $cms]] {
        set w [lindex $passive($name) 2]
        for {set k 0} {$k < $segments} {incr k} {
            set x [expr {$origin + $k * 0.7}]
            expect $name$k [generate rhigh $name$k $x $low [list w $w l $length bar 0 guard 0 vias 0]] \
                [list $x $low [expr {$x + $w}] $high]
            if {$k == $segments - 1} { break }
            set y [expr {$k % 2 ? $high - 0.19 : $low + 0.19}]
            rect metal1 [expr {$x + 0.02}] [expr {$y - 0.145}] [expr {$x + 1.18}] [expr {$y + 0.145}]
        }
        lappend stubs(sense) [list [expr {$origin + 0.25}] [expr {$high - 0.19}] [lindex $ends 0]]
        lappend stubs(sense) [list [expr {$x + 0.25}] [expr {$high - 0.19}] [lindex $ends 1]]
    }
    set ceiling [expr {$high - 1.0}]
    foreach name {CSA CSB} x [list [expr {$xc - 0.2 - $plate}] [expr {$xc + 0.2}]] {
        lassign $passive($name) net - w l
        set y [expr {$ceiling - $plate}]
        expect $name [generate cap_cmim $name $x $y [list w $w l $l]] [list $x $y [expr {$x + $plate}] $ceiling]

        # Top plate: TopMetal1 up to a via stack on its track
        set centre [expr {$x + $plate / 2.0}]
        set y [dict get $tracks(sense) $net]
        rect metal6 [expr {$centre - 0.82}] [expr {$ceiling - 1.6}] [expr {$centre + 0.82}] [expr {$y + 0.3}]
        rect metal5 [expr {$centre - 0.32}] [expr {$y - 1.02}] [expr {$centre + 0.32}] [expr {$y + 0.32}]
        square {metal4 metal3} $centre $y 0.64
        square {via2 via3 via4} $centre $y
        square via5 $centre [expr {$y - 0.7}] 0.64
        lappend stubs(sense) [list $centre {} $net]
    }

    # Bottom plates: Metal5 up between the capacitors
    set y [dict get $tracks(sense) $cms]
    rect metal5 [expr {$xc - 0.32}] [expr {$ceiling - $plate}] [expr {$xc + 0.32}] [expr {$y + 0.32}]
    square {metal4 metal3} $xc $y 0.64
    square {via2 via3 via4} $xc $y
    lappend stubs(sense) [list $xc {} $cms]

    # M3 spines join a net's tracks in different channels. They run over the
    # rows, spread evenly in the order of their nets' mean terminal place.
    set seen {}
    set where {}
    foreach channel $channels {
        foreach net [dict keys $tracks($channel)] { dict lappend seen $net $channel }
        if {$channel ne "sense"} { foreach stub $stubs($channel) { dict lappend where [lindex $stub 2] [lindex $stub 0] } }
    }
    set places {}
    dict for {net list} $seen {
        set xs [dict get $where $net]
        if {[llength $list] > 1} { lappend places [list [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] $net] }
    }
    set step [expr {max($pitch, ($widest - 1.0) / max(1, [llength $places] - 1))}]
    set spine {}
    foreach pair [lsort -real -index 0 $places] { dict set spine [lindex $pair 1] [expr {0.5 + [dict size $spine] * $step}] }

    # Tracks, stubs and spines
    set reach {}
    set label {}
    foreach channel $channels {
        dict for {net y} $tracks($channel) {
            set xs [lmap stub $stubs($channel) {expr {[lindex $stub 2] eq $net ? [lindex $stub 0] : [continue]}}]
            if {[dict exists $spine $net]} {
                lappend xs [dict get $spine $net]
                square via2 [dict get $spine $net] $y
                dict lappend reach $net $y
            }
            set left [tcl::mathfunc::min {*}$xs]
            set right [expr {max([tcl::mathfunc::max {*}$xs], $left + 0.3)}]
            rect metal2 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
            if {![dict exists $label $net]} { dict set label $net [list metal2 $left $y] }
        }
        foreach stub $stubs($channel) {
            lassign $stub x y net
            if {$y eq ""} { continue }
            set end [dict get $tracks($channel) $net]
            rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $end
            square via1 $x $end
        }
    }
    dict for {net ys} $reach {
        set x [dict get $spine $net]
        set y [tcl::mathfunc::max {*}$ys]
        rect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        dict set label $net [list metal3 $x $y]
    }

    # Port and probe labels
    foreach net $ports {
        lassign [dict get $label $net] layer x y
        box [um $x] [um $y] [um $x] [um $y]
        label $net c $layer
    }
    select top cell
    gds write ormflux_comparator.magic.gds
}

if {[catch main problem]} {
    puts stderr "layout: $problem"
    exit 1
}
puts "layout: written"
exit 0
