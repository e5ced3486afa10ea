# ishmarg sense slice layout

set cell ishmarg_sa_slice
set outdir [file normalize [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]]

# Device table: type, total w, l, drawn fingers, drain, gate, source
# A capacitor (type c) lists its top plate as drain. MINP and MINN are
# drawn with four fingers each in one strip so that they share one
# centroid, and MLNP and MLNN with two wide fingers so that both fit one
# row; LVS compares the total width.
set devices {
    MPRE    p 2    0.13 2  RBL   PREG  VDD
    MPREF   p 2    0.13 2  VREF  PREG  VDD
    MNPASS  n 1    0.13 1  RBL   TAP   INP
    MPPASS  p 2    0.13 1  INP   TAPB  RBL
    MNTAP   n 1    0.13 1  VREF  TAP   INN
    MPTAP   p 2    0.13 1  INN   TAPB  VREF
    CINP    c 4.5  12   1  INP   -     VSS
    CINN    c 4.5  12   1  INN   -     VSS
    MINP    n 10   0.7  4  XP    INP   TAIL
    MINN    n 10   0.7  4  XN    INN   TAIL
    MLNP    n 8    0.3  2  OUTN  OUTP  XP
    MLNN    n 8    0.3  2  OUTP  OUTN  XN
    MLPP    p 3    0.2  2  OUTN  OUTP  VDD
    MLPN    p 3    0.2  2  OUTP  OUTN  VDD
    MTAIL   n 2.5  0.5  1  TAIL  SE    VSS
    MTAILD  n 4    0.13 2  TAIL  SED   VSS
    MRON    p 1    0.13 1  OUTN  SE    VDD
    MROP    p 1    0.13 1  OUTP  SE    VDD
    MRXP    p 0.5  0.13 1  XP    SE    VDD
    MRXN    p 0.5  0.13 1  XN    SE    VDD
    MXDP    p 0.6  0.13 1  XDET  SEB   VDD
    MXDN1   n 0.3  0.13 1  XDET  XP    XDM1
    MXDN2   n 0.3  0.13 1  XDM1  XN    VSS
    MXDN3   n 0.3  0.13 1  XDET  XN    XDM2
    MXDN4   n 0.3  0.13 1  XDM2  XP    VSS
    MXIP    p 0.3  0.13 1  SEDB  XDET  VDD
    MXIN    n 0.5  0.13 1  SEDB  XDET  VSS
    MSDP1   p 2    0.13 1  SDM   SEB   VDD
    MSDP2   p 2    0.13 1  SED   SEDB  SDM
    MSDN1   n 0.5  0.13 1  SED   SEB   VSS
    MSDN2   n 0.3  0.13 1  SED   SEDB  VSS
    MBN1P   p 1.5  0.13 1  DN    OUTN  VDD
    MBN1N   n 1.3  0.13 1  DN    OUTN  VSS
    MBP1P   p 1.5  0.13 1  DP    OUTP  VDD
    MBP1N   n 1.3  0.13 1  DP    OUTP  VSS
    MDBP    p 0.5  0.13 1  DNB   DN    VDD
    MDBN    n 3    0.13 2  DNB   DN    VSS
    MQP     p 6    0.13 3  Q     DNB   VDD
    MQN     n 4    0.13 2  Q     DP    VSS
    MKP1    p 0.3  0.13 1  QK    Q     VDD
    MKN1    n 0.3  0.13 1  QK    Q     VSS
    MKP2    p 0.15 0.5  1  Q     QK    VDD
    MKN2    n 0.15 0.5  1  Q     QK    VSS
    MCN1    n 1    0.13 1  DONEB DN    CS1
    MCN2    n 1    0.13 1  CS1   OUTP  VSS
    MCN3    n 1    0.13 1  DONEB DP    CS2
    MCN4    n 1    0.13 1  CS2   OUTN  VSS
    MDIP    p 0.15 0.13 1  DONE  DONEB VDD
    MDIN    n 0.3  0.13 1  DONE  DONEB VSS
    MDFP    p 0.3  0.13 1  DONEB DONE  VDD
    MDFN    n 0.3  0.13 1  DONEB DONE  VSS
    MCLR1   n 0.5  0.13 1  DONE  CLKS  CL1
    MCLR2   n 0.5  0.13 1  CL1   TAP   VSS
    MOP1    p 0.3  0.13 1  WOFF  RDF   VDD
    MOP2    p 1.2  0.13 1  OP1   DONEB VDD
    MOP3    p 1.2  0.13 1  OP2   DN    OP1
    MOP4    p 1.2  0.13 1  WOFF  DP    OP2
    MON1    n 0.5  0.13 1  WOFF  RDF   OM
    MON2    n 0.3  0.13 1  OM    DONEB VSS
    MON3    n 0.3  0.13 1  OM    DN    VSS
    MON4    n 0.3  0.13 1  OM    DP    VSS
    MWP1    p 3    0.13 2  WM    WOFF  VDD
    MWP2    p 3    0.13 2  TAPB  CLKS  WM
    MWN1    n 0.5  0.13 1  TAPB  CLKS  VSS
    MWN2    n 0.5  0.13 1  TAPB  WOFF  VSS
    MTP     p 1    0.13 1  TAP   TAPB  VDD
    MTN     n 0.5  0.13 1  TAP   TAPB  VSS
    MSP1    p 0.5  0.13 1  SEB   TAPB  VDD
    MSP2    p 1    0.13 1  SEB   DONEB VDD
    MSN1    n 3    0.13 2  SEB   TAPB  SEM
    MSN2    n 3    0.13 2  SEM   DONEB VSS
    MEP     p 3    0.13 2  SE    SEB   VDD
    MEN     n 1    0.13 1  SE    SEB   VSS
    MHP0    p 0.6  0.13 1  HP    PRE_N VDD
    MHP1    p 0.6  0.13 1  PREGB TAP   HP
    MHP2    p 0.6  0.13 1  PREGB DONEB HP
    MHP3    p 0.6  0.13 1  PREGB RDF   HP
    MHN0    n 0.3  0.13 1  PREGB PRE_N VSS
    MHN1    n 0.45 0.13 1  PREGB TAP   HM1
    MHN2    n 0.45 0.13 1  HM1   DONEB HM2
    MHN3    n 0.45 0.13 1  HM2   RDF   VSS
    MPGP    p 1    0.13 1  PREG  PREGB VDD
    MPGN    n 0.5  0.13 1  PREG  PREGB VSS
}

# Rows, bottom to top: name, type and diffusion strips {devices x flip}
# A strip names devices whose fingers share one diffusion; a device named
# once takes all its fingers. x is the left diffusion edge, + packs the
# strip after the previous one, and flip starts from the first device's
# source. Gates leave upward to the channel above the row, drains and
# sources downward to the channel below it or to the row's rail.
set rows {
    BOTTOM  n  {}
    KEEPN   n  {{MKN1 0.50 0} {MKN2 + 0}}
    QP      p  {{MKP1 0.50 0} {MKP2 + 0} {MQP + 1}}
    QN      n  {{MHN0 0.50 0} {MDBN + 1} {MQN + 1} {MPGN + 0}}
    DRIVEP  p  {{MDBP 0.50 0} {MPGP + 0} {MOP1 + 0}}
    GATEN   n  {{MON1 0.50 0} {{MON2 MON3 MON4} + 0} {{MHN1 MHN2 MHN3} + 0}}
    GATEP   p  {{{MOP2 MOP3 MOP4} 0.50 1} {{MHP0 MHP1 MHP2 MHP3} + 1}}
    DONEN   n  {{MTN 0.50 0} {{MSN2 MSN1 MSN1 MSN2} + 1} {{MDFN MDIN} + 0}}
    DONEP   p  {{{MTP MSP2} 0.50 0} {MSP1 + 0} {MDFP + 0} {MDIP + 0}}
    DETECTN n  {{MBP1N 0.50 0} {{MCLR1 MCLR2} + 0} {{MCN2 MCN1 MCN3 MCN4} + 1}}
    TAPBP   p  {{MBN1P 0.50 0} {{MWP1 MWP2 MWP2 MWP1} + 1} {MBP1P + 0}}
    TAPBN   n  {{MSDN1 0.50 0} {MBN1N + 0} {{MWN1 MWN2} + 1} {MEN + 0}}
    SEP     p  {{MXIP 0.50 0} {MEP + 1} {MXDP + 0} {{MSDP1 MSDP2} + 1}}
    SEN     n  {{{MXDN2 MXDN1 MXDN3 MXDN4} 0.50 1} {MXIN + 0} {MSDN2 + 0}}
    RESETP  p  {{MRXP 0.90 1} {MRON 1.95 0} {MROP 3.24 1} {MRXN 4.29 0}}
    LATCHP  p  {{MLPP 1.30 1} {MLPN 3.24 1}}
    TAILN   n  {{MTAIL 0.80 0} {MTAILD 3.40 1}}
    LATCHN  n  {{MLNP 0.77 0} {MLNN 3.57 0}}
    PAIR    n  {}
    PASSN   n  {{MNPASS 1.90 1} {MNTAP 3.29 0}}
    PASSP   p  {{MPPASS 1.80 0} {MPTAP 3.39 1}}
    PRECHP  p  {{MPRE 1.20 1} {MPREF 3.48 1}}
    TOP     n  {}
}

# Channel above each row: tracks bottom to top, nets sharing a track
set channels {
    BOTTOM  {{Q} {QK}}
    KEEPN   {{Q} {QK}}
    QP      {{QK} {DNB} {Q} {PREGB PREG}}
    QN      {{PREGB} {PRE_N} {DP} {DN} {WOFF} {PREG} {DNB}}
    DRIVEP  {{PREGB} {DN RDF} {WOFF OM}}
    GATEN   {{RDF} {DONEB} {DN} {WOFF} {TAP} {PREGB} {DP} {HP}}
    GATEP   {{RDF} {DONEB} {TAP DONE} {DN PRE_N} {SEB} {DP} {SEM}}
    DONEN   {{TAPB} {DONEB} {TAP DONE} {SEB}}
    DONEP   {{DONEB} {DONE} {TAPB} {DP}}
    DETECTN {{CLKS} {OUTP} {OUTN} {DN} {DP} {TAP} {WM} {TAPB}}
    TAPBP   {{WOFF OUTP} {OUTN} {CLKS} {TAPB} {SED} {DN} {SE}}
    TAPBN   {{CLKS} {SEB} {SEDB} {OUTN OUTP} {WOFF} {XDET} {SED} {SE}}
    SEP     {{SEB} {XDET SEDB} {SED}}
    SEN     {{XDET SEDB} {OUTP} {XN} {XP} {OUTN}}
    RESETP  {{SE} {OUTN OUTP}}
    LATCHP  {{OUTN} {TAIL} {OUTP}}
    TAILN   {{SED} {SE} {XP XN} {OUTN OUTP}}
    LATCHN  {{OUTP} {OUTN} {XP XN}}
    PAIR    {{INP INN} {RBL VREF}}
    PASSN   {{TAP} {INP INN} {RBL VREF}}
    PASSP   {{TAPB} {RBL VREF}}
    PRECHP  {{PREG} {}}
    TOP     {}
}

# Vertical Metal4 joins between the tracks of one net: net, x and
# optionally the first and last row whose channel it joins
set risers {
    {PREG  3.00}
    {TAP   2.55}
    {TAPB  3.45}
    {XP    1.10}
    {XN    4.90}
    {OUTN  1.55}
    {OUTP  4.45}
    {SE    2.00 BOTTOM TAILN}
    {SE    4.00 BOTTOM TAILN}
    {SED   5.80 BOTTOM TAILN}
    {SED   0.20 TAILN TAILN}
    {INP   0.65}
    {INN   5.35}
    {RBL   2.00 PAIR PASSP}
    {VREF  4.00 PAIR PASSP}
    {QK    0.20 BOTTOM QP}
    {WOFF  0.20 QN TAPBN}
    {Q     0.65 BOTTOM QP}
    {DN    0.65 QN TAPBP}
    {XDET  0.65 TAPBN SEN}
    {PREGB 1.10 QP GATEN}
    {SEB   1.10 GATEP SEP}
    {SEB   4.90 TAPBN SEP}
    {DNB   1.55 QP QN}
    {RDF   1.55 DRIVEP GATEP}
    {DP    2.00 QN DETECTN}
    {PRE_N 3.45 QN GATEP}
    {DONEB 5.35 GATEN DONEP}
    {DONE  4.45 GATEP DONEP}
    {CLKS  5.35 DETECTN TAPBN}
    {SEDB  5.35 TAPBN SEN}
}

set ports {RBL VREF PRE_N CLKS RDF Q VDD VSS}

# Drawing helpers
proc um {v} { return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]] }

proc paint_rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# Metal pads of a via grow along the wire on each side
proc via {kind x y {lower_dir v} {upper_dir h}} {
    set layers {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    lassign [dict get $layers $kind] lower upper
    foreach {layer dir} [list $lower $lower_dir $upper $upper_dir] {
        if {$dir eq "v"} {
            paint_rect $layer [expr {$x-0.105}] [expr {$y-0.15}] [expr {$x+0.105}] [expr {$y+0.15}]
        } else {
            paint_rect $layer [expr {$x-0.15}] [expr {$y-0.105}] [expr {$x+0.15}] [expr {$y+0.105}]
        }
    }
    paint_rect $kind [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

proc label_at {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.2um 0 0 0 c $layer
}

proc riser_x {net} {
    global risers
    foreach riser $risers {
        if {[lindex $riser 0] eq $net} { return [lindex $riser 1] }
    }
    error "net $net has no riser"
}

# Start the cell
drc off
load $cell -force
snap internal
box values 0 0 0 0

set width 6.0
set rail_half 0.18
set track_pitch 0.44
set row_gap 0.22
set device_info {}
set stubs_up {}
set stubs_down {}

# Look up one column of the device table
proc device_field {name field} {
    global devices
    set index [lsearch -exact $devices $name]
    if {$index < 0} { error "device $name is not in the table" }
    set column [lsearch -exact {type w l nf drain gate source} $field]
    return [lindex $devices [expr {$index + 1 + $column}]]
}

# Fingers of a diffusion strip: a device named once takes all its
# fingers, one named more than once takes one finger each time
proc strip_fingers {strip} {
    set fingers {}
    foreach name $strip {
        set count [llength [lsearch -all -exact $strip $name]]
        if {$count == 1} {
            for {set i 0} {$i < [device_field $name nf]} {incr i} { lappend fingers $name }
        } else {
            lappend fingers $name
        }
    }
    return $fingers
}

# Nets of the contacts along a strip, left to right; flip starts from
# the other terminal of the first finger
proc strip_nets {fingers flip} {
    set first [lindex $fingers 0]
    set ends [list [device_field $first drain] [device_field $first source]]
    if {$flip} { set ends [lreverse $ends] }
    set nets [list [lindex $ends 0]]
    foreach name $fingers {
        set drain [device_field $name drain]
        set source [device_field $name source]
        set last [lindex $nets end]
        if {$last eq $drain} {
            lappend nets $source
        } elseif {$last eq $source} {
            lappend nets $drain
        } else {
            error "strip $fingers cannot continue from $last through $name"
        }
    }
    return $nets
}

# Place one diffusion strip with its lower left diffusion corner at x
proc place_strip {strip x y flip} {
    global device_info
    set fingers [strip_fingers $strip]
    set name [lindex $strip 0]
    set type [device_field $name type]
    set l [device_field $name l]
    set finger [expr {round(double([device_field $name w]) / [device_field $name nf] * 100.0) / 100.0}]
    foreach other $fingers {
        set other_finger [expr {round(double([device_field $other w]) / [device_field $other nf] * 100.0) / 100.0}]
        if {[device_field $other l] != $l || $other_finger != $finger || [device_field $other type] ne $type} {
            error "strip $strip mixes device sizes"
        }
    }
    if {$type eq "p"} { set x [expr {$x - 0.31}] }
    box values [um $x] [um $y] [um $x] [um $y]
    set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    magic::gencell $generator $name w $finger l $l nf [llength $fingers] guard 0 \
        topc 1 botc 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    set bbox [box values]
    select clear
    set gates {}
    foreach other $fingers { lappend gates [device_field $other gate] }
    dict set device_info $name [list $l [llength $fingers] [strip_nets $fingers $flip] $gates]
    return $bbox
}

# Place one NMOS turned a quarter, gates running across, centred in x
proc place_turned {name finger l nf y args} {
    global width
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $name w $finger l $l nf $nf guard 0 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 {*}$args
    select cell $name
    rotate 90
    lassign [box values] x0 y0 x1 y1
    set x [expr {$width/2.0 - ($x1-$x0)/2.0}]
    move e [um [expr {$x - $x0}]]
    move n [um [expr {$y - $y0}]]
    set bbox [box values]
    select clear
    return $bbox
}

# Contacts and gate pads of a placed strip, left to right: {x y net}
proc strip_terminals {name} {
    global device_info
    lassign [dict get $device_info $name] l nf nets gates
    set suffix [expr {$nf == 1 ? "" : "0"}]
    findlabel $name/D$suffix
    lassign [box values] x0 y0
    findlabel $name/G$suffix
    lassign [box values] g0 gy
    set contacts {}
    set pads {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend contacts [list [expr {$x0 + $i*($l+0.38)}] $y0 [lindex $nets $i]]
        if {$i < $nf} {
            lappend pads [list [expr {$g0 + $i*($l+0.38)}] $gy [lindex $gates $i]]
        }
    }
    return [list $contacts $pads]
}

# Rows and channels: y of each row's rail, device base and tracks
set y 0.40
set row_base {}
set row_top {}
set track_y {}
set row_type {}
foreach {row type placements} $rows {
    dict set row_type $row $type
    set rail_y $y
    set base [expr {$rail_y + $rail_half + ($row eq "PAIR" ? 0.45 : 0.30)}]
    dict set row_base $row $base
    set top $base
    if {$row eq "PAIR"} {
        set index [lsearch -exact $devices MINP]
        lassign [lrange $devices [expr {$index+2}] [expr {$index+4}]] w l nf
        set finger [expr {round(double($w) / $nf * 100.0) / 100.0}]
        set bbox [place_turned DUMMYB $finger $l 1 $base topc 1 botc 0]
        set bbox [place_turned PAIR $finger $l [expr {2*$nf}] [expr {[lindex $bbox 3] + 0.3}] topc 1 botc 1]
        set bbox [place_turned DUMMYT $finger $l 1 [expr {[lindex $bbox 3] + 0.3}] topc 1 botc 0]
        set top [expr {[lindex $bbox 3] + 0.3}]
    }
    set right 0.26
    foreach placement $placements {
        lassign $placement strip x flip
        if {$x eq "+"} { set x [expr {$right + 0.24}] }
        set bbox [place_strip $strip $x $base $flip]
        set right [expr {[lindex $bbox 2] - ($type eq "p" ? 0.31 : 0.0)}]
        if {$right > 5.52} { error "row $row runs past the VDD strap at $strip, to $right" }
        set top [expr {max($top, [lindex $bbox 3])}]
    }
    dict set row_top $row $top
    set t [expr {$top + 0.36}]
    foreach track [dict get $channels $row] {
        foreach net $track {
            dict lappend track_y $net [list $row $t]
        }
        set t [expr {$t + $track_pitch}]
    }
    set y [expr {$t - $track_pitch + 0.11 + $row_gap + $rail_half}]
    dict set row_rail $row $rail_y
}
set height [expr {$y - $rail_half + 0.2}]
puts "placed [dict size $device_info] strips and the input pair in [expr {[llength $rows]/3}] rows"

proc track_of {net row} {
    global track_y
    foreach entry [expr {[dict exists $track_y $net] ? [dict get $track_y $net] : {}}] {
        lassign $entry r t
        if {$r eq $row} { return $t }
    }
    error "net $net has no track above row $row"
}

# Supply rails, taps and wells
foreach {row type placements} $rows {
    set rail_y [dict get $row_rail $row]
    set lo [expr {$rail_y - $rail_half}]
    set hi [expr {$rail_y + $rail_half}]
    if {$type eq "n"} {
        paint_rect metal1 0.0 $lo 5.50 $hi
        paint_rect psd 0.60 [expr {$rail_y-0.15}] 5.40 [expr {$rail_y+0.15}]
        paint_rect psc 0.70 [expr {$rail_y-0.08}] 5.30 [expr {$rail_y+0.08}]
    } else {
        paint_rect metal1 0.50 $lo $width $hi
        paint_rect nsd 0.60 [expr {$rail_y-0.15}] 5.40 [expr {$rail_y+0.15}]
        paint_rect nsc 0.70 [expr {$rail_y-0.08}] 5.30 [expr {$rail_y+0.08}]
    }
}
paint_rect metal1 0.0 0.0 0.30 $height
paint_rect metal1 [expr {$width-0.30}] 0.0 $width $height

# N wells over the PMOS rows, merged where two PMOS rows meet
set names [dict keys $row_type]
for {set i 0} {$i < [llength $names]} {incr i} {
    set row [lindex $names $i]
    if {[dict get $row_type $row] ne "p"} continue
    set lo [expr {[dict get $row_rail $row] - 0.45}]
    set next [lindex $names [expr {$i+1}]]
    if {$next ne "" && [dict get $row_type $next] eq "p"} {
        set hi [expr {[dict get $row_rail $next] - 0.45}]
    } else {
        set hi [expr {[dict get $row_top $row] + 0.32}]
    }
    paint_rect nwell 0.30 $lo [expr {$width-0.30}] $hi
}

# Device terminals: sources to the rail, others by stub to a track
set track_ends {}
proc reach {net row x} {
    global track_ends
    set key "$net $row"
    if {[dict exists $track_ends $key]} {
        lassign [dict get $track_ends $key] lo hi
        dict set track_ends $key [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
    } else {
        dict set track_ends $key [list $x $x]
    }
}

# Land a stub on its track; a second stub close beside one of the same
# net shares its via, since two Via2 cuts there would be too close
set landings {}
proc land {net row x y} {
    global landings
    set key "$net $row"
    set near {}
    foreach other [expr {[dict exists $landings $key] ? [dict get $landings $key] : {}}] {
        if {abs($other - $x) < 0.52} { set near $other }
    }
    dict lappend landings $key $x
    reach $net $row $x
    if {$near ne ""} {
        paint_rect metal2 [expr {min($x,$near)-0.11}] [expr {$y-0.105}] [expr {max($x,$near)+0.11}] [expr {$y+0.105}]
    } else {
        via via2 $x $y h h
    }
}

proc dict_or_empty {dictionary key} {
    return [expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : {}}]
}

proc row_below {row} {
    global rows
    set names {}
    foreach {r t p} $rows { lappend names $r }
    return [lindex $names [expr {[lsearch -exact $names $row] - 1}]]
}

set terminal_count {}
dict for {name info} $device_info {
    lassign $info l nf nets gates
    foreach net [concat $nets $gates] { dict incr terminal_count $net }
}

foreach {row type placements} $rows {
    set rail_net [expr {$type eq "n" ? "VSS" : "VDD"}]
    set rail_y [dict get $row_rail $row]
    foreach placement $placements {
        set name [lindex $placement 0 0]
        lassign [strip_terminals $name] contacts pads
        set gate_y [lindex $pads 0 1]
        foreach contact $contacts {
            lassign $contact cx cy net
            set vy [expr {min($cy, $gate_y - 0.45)}]
            if {[dict get $terminal_count $net] == 1 && $net ni $ports} {
                paint_rect metal1 [expr {$cx-0.13}] [expr {$cy-0.3}] [expr {$cx+0.13}] [expr {$cy+0.06}]
                continue
            }
            if {$net eq $rail_net} {
                paint_rect metal1 [expr {$cx-0.13}] $rail_y [expr {$cx+0.13}] $cy
            } else {
                set below [row_below $row]
                set ty [track_of $net $below]
                paint_rect metal1 [expr {$cx-0.13}] [expr {$vy-0.21}] [expr {$cx+0.13}] [expr {max($cy,$vy+0.15)}]
                via via1 $cx $vy v v
                paint_rect metal2 [expr {$cx-0.11}] $ty [expr {$cx+0.11}] $vy
                land $net $below $cx $ty
                dict lappend stubs_down $below [list $cx $ty $net]
            }
        }
        foreach pad $pads {
            lassign $pad gx gy net
            set ty [track_of $net $row]
            set gv [expr {$gy + 0.1}]
            paint_rect metal1 [expr {$gx-0.15}] $gy [expr {$gx+0.15}] [expr {$gv+0.2}]
            via via1 $gx $gv h v
            paint_rect metal2 [expr {$gx-0.11}] $gv [expr {$gx+0.11}] $ty
            land $net $row $gx $ty
            dict lappend stubs_up $row [list $gx $ty $net]
        }
    }
}

# Check that no gate stub climbs past a drain or source stub coming down
set crossings {}
dict for {row ups} $stubs_up {
    if {![dict exists $stubs_down $row]} continue
    foreach up $ups {
        lassign $up ux ut unet
        foreach down [dict get $stubs_down $row] {
            lassign $down dx dt dnet
            if {$unet ne $dnet && abs($ux - $dx) < 0.43 && $ut >= $dt} {
                lappend crossings "above row $row the $unet gate stub at $ux crosses the $dnet stub at $dx"
            }
        }
    }
}
dict for {key xs} $landings {
    lassign $key net row
    set t [track_of $net $row]
    foreach x $xs {
        foreach {stubs direction} [list [dict_or_empty $stubs_up $row] up [dict_or_empty $stubs_down $row] down] {
            foreach stub $stubs {
                lassign $stub sx st snet
                if {$snet eq $net || abs($sx - $x) >= 0.47} continue
                if {($direction eq "up" && $t < $st) || ($direction eq "down" && $t > $st)} {
                    lappend crossings "above row $row the $snet stub at $sx passes the $net via at $x"
                }
            }
        }
    }
}
if {[llength $crossings]} { error [join $crossings \n] }

# Input pair, fingers top to bottom A A B B B B A A
# MINP takes the outer fingers and MINN the inner ones, so both share one
# centroid. TAIL takes the odd contacts, so XP and XN each own two inner
# drains of equal area. XP, TAIL and XN leave downward on Metal2 bars, INP
# from the left gate ends and INN from the right ones upward; the XP and
# XN bars, and the INP and INN bars, run equally far.
set pair_row_below [row_below PAIR]
findlabel PAIR/D0
lassign [box values] sx s0y
findlabel PAIR/G0
lassign [box values] right_pad g0y
select cell PAIR
lassign [box values] px0 py0 px1 py1
select clear
set left_pad [expr {$px0 + ($px1 - $right_pad)}]
set index [lsearch -exact $devices MINP]
set pair_l [lindex $devices [expr {$index+3}]]
set pitch [expr {$pair_l + 0.38}]
set strip_nets {TAIL XP TAIL XN TAIL XN TAIL XP TAIL}
set bar_x [dict create XP 2.55 TAIL 3.00 XN 3.45]
for {set i 0} {$i < [llength $strip_nets]} {incr i} {
    set net [lindex $strip_nets $i]
    via via1 [dict get $bar_x $net] [expr {$s0y - $i*$pitch}] h v
}
foreach net {XP TAIL XN} {
    set bx [dict get $bar_x $net]
    set ty [track_of $net [expr {$net eq "TAIL" ? "LATCHP" : $pair_row_below}]]
    set first [lsearch -exact $strip_nets $net]
    if {$net ne "TAIL"} { set first [lsearch -exact $strip_nets XP] }
    set top_strip [expr {$s0y - $first*$pitch}]
    paint_rect metal2 [expr {$bx-0.11}] $ty [expr {$bx+0.11}] $top_strip
    via via2 $bx $ty v h
    reach $net [expr {$net eq "TAIL" ? "LATCHP" : $pair_row_below}] $bx
}
foreach {finger side} {0 left 1 left 6 left 7 left 2 right 3 right 4 right 5 right} {
    set gx [expr {$side eq "left" ? $left_pad : $right_pad}]
    via via1 $gx [expr {$g0y - $finger*$pitch}] v v
}
foreach {side net lowest} {left INP 7 right INN 7} {
    set gx [expr {$side eq "left" ? $left_pad : $right_pad}]
    set ty [track_of $net PAIR]
    paint_rect metal2 [expr {$gx-0.11}] [expr {$g0y - $lowest*$pitch}] [expr {$gx+0.11}] $ty
    via via2 $gx $ty h h
    reach $net PAIR $gx
}

# Dummies: drain, source and gate to the VSS strap on Metal1
foreach dummy {DUMMYB DUMMYT} {
    findlabel $dummy/D
    lassign [box values] dx dy
    findlabel $dummy/S
    lassign [box values] sx sy
    findlabel $dummy/G
    lassign [box values] gx gy
    foreach y [list $dy $sy] {
        paint_rect metal1 0.30 [expr {$y-0.1}] [expr {$gx+0.4}] [expr {$y+0.1}]
    }
    paint_rect metal1 [expr {$gx-0.08}] [expr {min($dy,$sy)-0.1}] [expr {$gx+0.08}] [expr {max($dy,$sy)+0.1}]
}

# Input capacitors, stacked over the input stage
# The top plates leave through TopMetal1 tabs at the outer ends of the
# stack, INP at the bottom left and INN at the top right, and drop to
# Metal5 islands clear of the bottom plates.
set stack_y [track_of INP PAIR]
set index [lsearch -exact $devices CINP]
lassign [lrange $devices [expr {$index+2}] [expr {$index+3}]] cap_w cap_l
set plate_w [expr {$cap_w + 1.2}]
set plate_h [expr {$cap_l + 1.2}]
set cap_x [expr {$width/2.0 - $plate_w/2.0}]
set cap_lo [expr {$stack_y - 0.105 - $plate_h}]
set cap_hi [expr {$stack_y + 0.105}]
box values [um $cap_x] [um $cap_lo] [um $cap_x] [um $cap_lo]
magic::gencell sg13g2::cap_cmim CINP w $cap_w l $cap_l
box values [um $cap_x] [um $cap_hi] [um $cap_x] [um $cap_hi]
magic::gencell sg13g2::cap_cmim CINN w $cap_w l $cap_l
dict set plate_span CINP [list $cap_lo [expr {$cap_lo + $plate_h}]]
dict set plate_span CINN [list $cap_hi [expr {$cap_hi + $plate_h}]]

set plate_in [expr {$cap_x + 0.8}]
set island_lo [expr {$cap_lo - 0.52}]
set island_hi [expr {$cap_hi + $plate_h + 0.52}]
foreach {net tab_lo tab_hi island_y rx} [list \
        INP $plate_in [expr {$plate_in+1.64}] $island_lo [riser_x INP] \
        INN [expr {$width-$plate_in-1.64}] [expr {$width-$plate_in}] $island_hi [riser_x INN]] {
    set tab_x [expr {($tab_lo + $tab_hi) / 2.0}]
    if {$net eq "INP"} {
        paint_rect metal6 $tab_lo [expr {$island_y - 0.63}] $tab_hi [expr {$cap_lo + 1.6}]
    } else {
        paint_rect metal6 $tab_lo [expr {$cap_hi + $plate_h - 1.6}] $tab_hi [expr {$island_y + 0.63}]
    }
    paint_rect via5 [expr {$tab_x-0.31}] [expr {$island_y-0.31}] [expr {$tab_x+0.31}] [expr {$island_y+0.31}]
    paint_rect metal5 [expr {min($tab_x,$rx)-0.31}] [expr {$island_y-0.31}] \
        [expr {max($tab_x,$rx)+0.31}] [expr {$island_y+0.31}]
    via via4 $rx $island_y v h
    dict lappend track_y $net [list ISLAND $island_y]
}

# Bottom plates to VSS: a Metal5 strap down the left edge from a stack
# on the top rail, so the left riser column stays free below it
set top_rail [dict get $row_rail TOP]
set stack_x 1.0
foreach kind {via1 via2 via3 via4} {
    via $kind $stack_x $top_rail h h
}
foreach layer {metal2 metal3 metal4} {
    paint_rect $layer [expr {$stack_x-0.25}] [expr {$top_rail-0.15}] [expr {$stack_x+0.25}] [expr {$top_rail+0.15}]
}
paint_rect metal5 0.0 [expr {$top_rail-0.25}] [expr {$stack_x+0.25}] [expr {$top_rail+0.25}]
paint_rect metal5 0.0 [lindex [dict get $plate_span CINP] 0] 0.5 [expr {$top_rail+0.25}]

# Balance runs
# SEB falls just before the latch fires, so it runs beside OUTN at 1.10
# and beside OUTP at 4.90 over the same span. The second run goes on
# below its lowest track to below the OUTP riser.
set riser_extra [dict create "SEB 4.90" [expr {[track_of OUTP DETECTN] - 1.0}]]

# SED turns the strong tail on while the latch decides, so it runs beside
# XP at 0.20 as it does beside XN at 5.80, down to its SEP track.
dict set riser_extra "SED 0.20" [track_of SED SEP]

# SE shields both outputs from TAP and TAPB over their whole span
set shield [list [expr {[track_of DP DETECTN] + 0.5}] [track_of XP LATCHN]]
dict set riser_extra "SE 2.00" $shield
dict set riser_extra "SE 4.00" $shield

# Risers
set row_names {}
foreach {row type placements} $rows { lappend row_names $row }
set riser_spans {}
foreach riser $risers {
    lassign $riser net rx from to
    set ys {}
    foreach entry [dict get $track_y $net] {
        lassign $entry r t
        if {$r eq "ISLAND"} {
            if {$from eq ""} { lappend ys $t }
            continue
        }
        set index [lsearch -exact $row_names $r]
        if {$from ne "" && ($index < [lsearch -exact $row_names $from] || $index > [lsearch -exact $row_names $to])} continue
        lappend ys $t
        reach $net $r $rx
        via via3 $rx $t h v
    }
    set ys [lsort -real [concat $ys [dict_or_empty $riser_extra "$net $rx"]]]
    set lo [lindex $ys 0]
    set hi [lindex $ys end]
    foreach other $riser_spans {
        lassign $other other_net other_x other_lo other_hi
        if {abs($other_x - $rx) < 0.43 && $lo < $other_hi + 0.5 && $other_lo < $hi + 0.5} {
            error "riser $net at $rx crosses riser $other_net at $other_x"
        }
    }
    lappend riser_spans [list $net $rx $lo $hi]
    if {[llength $ys] > 1} {
        paint_rect metal4 [expr {$rx-0.11}] $lo [expr {$rx+0.11}] $hi
    }
}

# OUTP takes a mirror image of the OUTN track above row TAPBN, where only
# OUTN has a gate, so that both see the same neighbours there
lassign [dict get $track_ends "OUTN TAPBN"] lo hi
dict set track_ends "OUTP TAPBN" [list [expr {$width - $hi}] [expr {$width - $lo}]]

# XDET crosses the OUTN riser above row SEP, so its track above row
# TAPBN runs on across the OUTP riser by as much
set hi [lindex [dict get $track_ends "XDET SEP"] 1]
reach XDET TAPBN [expr {[riser_x OUTP] + $hi - [riser_x OUTN]}]

# Tracks
set drawn {}
dict for {key ends} $track_ends {
    lassign $key net row
    lassign $ends lo hi
    if {$hi - $lo < 0.4} {
        set middle [expr {($lo + $hi) / 2.0}]
        set lo [expr {$middle - 0.2}]
        set hi [expr {$middle + 0.2}]
    }
    set ty [track_of $net $row]
    foreach other [dict_or_empty $drawn "$row $ty"] {
        lassign $other other_net other_lo other_hi
        if {$lo - 0.15 < $other_hi + 0.36 && $other_lo - 0.15 < $hi + 0.36} {
            error "tracks of $net and $other_net meet above row $row"
        }
    }
    dict lappend drawn "$row $ty" [list $net $lo $hi]
    paint_rect metal3 [expr {$lo-0.15}] [expr {$ty-0.11}] [expr {$hi+0.15}] [expr {$ty+0.11}]
}

puts "drew [dict size $drawn] track segments and [llength $riser_spans] risers"

# Port labels
label_at VSS metal1 0.15 [expr {$height/2}]
label_at VDD metal1 [expr {$width-0.15}] [expr {$height/2}]
foreach span $riser_spans {
    lassign $span net rx lo hi
    if {$net in $ports} {
        label_at $net metal4 $rx [expr {($lo+$hi)/2}]
    }
}

# Write out
select top cell
port makeall
file mkdir $outdir
cd $outdir
gds write $cell.gds
puts "ishmarg_sa_slice: [format %.2f $width] x [format %.2f $height] um written to $outdir/$cell.gds"
quit -noprompt
