# snowline-pix amplifier core (csa with fbk), drawn from the kit's Magic generators

# device table, one line a device, placed left to right in its row
#   name     kind  w (um, all fingers)  l (um)  fingers  row  d/top  g/bottom  s  b
# Rows: n below the wiring channel, p above it. Neighbouring p devices with the same bulk
# share one well. Caps give their top plate first. Dummies tie every terminal to one net.
# Units named .a and .b are halves of one schematic device, which LVS merges again.
# Blank lines separate blocks, which the row alignment below keeps together.
# Where the drawn drain and source are swapped against the schematic (xmin, xmfold, xmleak),
# the inner contacts carry the node that the schematic's junction areas put there; xmpr's are
# swapped so that in and cp leave at opposite ends.
set devices {
    xcf      cmim   1.78  1.78  1   n   out   cfb    -     -
    xmsf     nmos   4     0.5   1   n   vdd   out    sfo   vss
    xmlcas   nmos   4     0.5   1   n   out   ncas   y     vss
    xmload   nmos   2     2     1   n   y     nb     y2    vss
    xmload2  nmos   2     2     1   n   y2    nb     vss   vss
    xmsfb    nmos   3     2     1   n   sfo   nb     vss   vss

    xmin     nmos   16    0.5   4   n   vss   in     x     vss
    xmco1    nmos   0.15  20    1   n   in    kd     ko1   vss
    xmco2    nmos   0.15  20    1   n   ko1   kd     vss   vss
    xmcd1    nmos   0.15  20    1   n   kd    kd     kd1   vss
    xmcd2    nmos   0.15  20    1   n   kd1   kd     vss   vss
    xckg     cmim   3     3     1   n   kd    vss    -     -
    xmgm     nmos   0.15  20    1   n   npd   z      gm1   vss
    xmgm2    nmos   0.15  20    1   n   gm1   z      vss   vss
    xcz      cmim   10    10    1   n   z     vss    -     -
    xmomo    nmos   0.15  10    1   n   z     on     vss   vss
    xmomd    nmos   0.15  10    1   n   on    on     vss   vss

    xmbsw    nmos   0.3   0.5   1   n   bq    su     vss   vss
    xmbcn    nmos   0.3   20    1   n   bp    nb     bq    vss
    xmrin    nmos   0.15  0.5   1   n   rstb  rst_n  vss   vss
    xmsn1    nmos   0.3   0.5   1   n   sub   rstb   sx    vss
    xmsn2    nmos   0.3   0.5   1   n   sx    porb   vss   vss
    xmsui    nmos   0.15  0.5   1   n   su    sub    vss   vss

    xmkd     nmos   0.3   2     1   n   ka    ka     vss   vss
    xmkm     nmos   0.6   2     1   n   kb    ka     vss   vss
    xmtn     nmos   0.15  4     1   n   porb  kb     vss   vss
    xctm     cmim   9     9     1   n   ton   vss    -     -

    xmfold   pmos   10    8     10  p   vdd   pf     x     vdd

    xmcas    pmos   8     1     1   p   out   pcas   x     vdd
    xmpt5    pmos   0.5   2     1   p   cp    pt     pt4   vdd
    xmps     pmos   0.5   0.5   1   p   vss   fbs    cp    vdd
    xmpr     pmos   0.5   0.5   1   p   cp    vhi    in    vdd
    xmleak   pmos   1     2     2   p   vdd   npd    in    vdd
    xmbr     pmos   0.3   1     1   p   in    vfr    bs    bs
    xmret    pmos   0.5   1     1   p   in    vlk    cs    vdd
    xmst2    pmos   0.5   2     1   p   cs    pt     st1   vdd
    xmdump   pmos   2.5   1     5   p   vss   vlk    cs    vdd
    xmsn     pmos   3     1     6   p   vss   fbs    cs    vdd
    xmst1    pmos   0.5   2     1   p   st1   pt     vdd   vdd
    xmpt4    pmos   0.5   2     1   p   pt4   pt     pt3   vdd
    xmpt3    pmos   0.5   2     1   p   pt3   pt     pt2   vdd
    xmpt2    pmos   0.5   2     1   p   pt2   pt     pt1   vdd
    xmpt1    pmos   0.5   2     1   p   pt1   pt     vdd   vdd
    xmcs     pmos   0.5   33    1   p   kd    pt     vdd   vdd
    xmmr     pmos   0.5   0.5   1   p   vss   vlo    cm    vdd
    xmms     pmos   0.5   0.5   1   p   kd    fbs    cm    vdd
    xmmt5    pmos   0.5   2     1   p   cm    pt     mt4   vdd
    xmmt4    pmos   0.5   2     1   p   mt4   pt     mt3   vdd
    xmmt3    pmos   0.5   2     1   p   mt3   pt     mt2   vdd
    xmmt2    pmos   0.5   2     1   p   mt2   pt     mt1   vdd
    xmmt1    pmos   0.5   2     1   p   mt1   pt     vdd   vdd
    xmpd     pmos   1     2     2   p   npd   npd    vdd   vdd
    xmoin.a  pmos   1     4     1   p   on    fbs    oa    oa
    xmoref.a pmos   1     4     1   p   z     vlk    ob    ob
    dp3      pmos   1     4     1   p   os    os     os    os
    xmoid.a  pmos   1     4     1   p   oa    oa     os    os
    xmord.a  pmos   1     4     1   p   ob    ob     os    os
    xmord.b  pmos   1     4     1   p   ob    ob     os    os
    xmoid.b  pmos   1     4     1   p   oa    oa     os    os
    dp4      pmos   1     4     1   p   os    os     os    os
    xmoref.b pmos   1     4     1   p   z     vlk    ob    ob
    xmoin.b  pmos   1     4     1   p   on    fbs    oa    oa
    xmotail  pmos   0.15  40    1   p   os    pb     vdd   vdd
    xmobst   pmos   0.5   2     1   p   os    bp     vdd   vdd
    xmbpd    pmos   0.5   2     1   p   bp    bp     vdd   vdd
    xmbl     pmos   0.5   33    1   p   bp    pt     vdd   vdd
    xmbe     pmos   0.6   0.5   1   p   be    sub    vdd   vdd
    xmbt     pmos   1.25  2     1   p   bs    pb     be    vdd
    xmbs     pmos   32    1     8   p   vss   fbs    bs    bs
    xmrip    pmos   0.15  0.5   1   p   rstb  rst_n  vdd   vdd
    xmsp1    pmos   0.15  0.5   1   p   sub   rstb   vdd   vdd
    xmsp2    pmos   0.15  0.5   1   p   sub   porb   vdd   vdd
    xmsup    pmos   0.15  0.5   1   p   su    sub    vdd   vdd
    xmtc     pmos   0.5   20    1   p   ton   pt     vdd   vdd
    xmkt     pmos   0.5   8     1   p   kcs   pt     vdd   vdd
    xmkp     pmos   1     1     1   p   ka    ton    kcs   vdd
    xmkr     pmos   1     1     1   p   kb    vhi    kcs   vdd
    xmtu     pmos   0.15  2     1   p   porb  kb     vdd   vdd
}

# devices drawn with their gate pin at the left and their source pin at the right
set mirrored {xmfold xmcas xmsf xmlcas xmpr xmbr xmret}

# shield and shielded net: sfo follows out, so sfo beside out's track takes capacitance off out
set shields {sfo out}

# wells joined over the p row instead of in the channel: bs follows fbs, and its wire would
# otherwise cross in's track
set overtop {bs}

# Pairs of n and p devices whose left edges are aligned, so that out's devices in the two rows
# sit over each other. The row that reaches its anchor first gets a gap before the anchor's block.
set align {xmsf xmcas}

# Channel tracks, bottom (n side) to top; nets on one track must not overlap. in runs on the
# second track from the top with vdd below it, and cp and cs on the top track end beyond in's
# ends. out runs between sfo and a shield piece of sfo. rstb, sub, porb and the timer's ka and kb
# run beside vss, away from fbs, the integrator, the references and bp, which only a 3 nA
# pull-up holds once the boost is off: near bp, rstb's fall at the reset release and ka's and
# kb's swing at the timer's end each moved the integrator for tens of us. su, which switches
# only when the path ends, keeps rstb's old track beside bp and fbs.
set tracks {
    {vss kcs}
    ka
    kb
    rstb
    {porb sx}
    {cfb ncas y ko1 kd1 gm1 bq sub}
    nb
    {out y2 kd on}
    {sfo bp bs}
    su
    fbs
    {pt4 oa ton}
    pt
    {npd os}
    {vlk pb}
    {x st1 z}
    vhi
    vdd
    {in pt3 pt1 cm mt3 mt1 be}
    {pf pcas cp vfr cs pt2 vlo mt4 mt2 ob rst_n}
}
set ports {vdd vss in cfb sfo fbs rst_n nb pb pf pt pcas ncas vfr vlk vhi vlo}

set output [file normalize build/layout/core.gds]

# geometry (um)
set pitch 1.0
set margin 1.1
set wellgap 2.0
set padgap 4.6

proc ongrid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [ongrid [expr {min($x0, $x1)}]] [ongrid [expr {min($y0, $y1)}]] \
        [ongrid [expr {max($x0, $x1)}]] [ongrid [expr {max($y0, $y1)}]]
    paint $layer
}

# a wire of the given layer and width from (x0, y0) to (x1, y1), horizontal or vertical
proc wire {layer x0 y0 x1 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    } else {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
    }
}

# stacked vias, each with landing pads large enough for the metal area rules
set below {via1 metal1 via2 metal2 via3 metal3 via4 metal4}
set above {via1 metal2 via2 metal3 via3 metal4 via4 metal5}
proc via {layers x y} {
    global below above
    foreach layer $layers {
        foreach metal [list [dict get $below $layer] [dict get $above $layer]] {
            rect $metal [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
        }
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Read a generated cell back from its .mag file: bounding box, contacts and gate contacts.
# The generators place every finger's contacts, but leave them unconnected.
proc cellinfo {name} {
    set file [open $name.mag]
    set text [read $file]
    close $file
    set unit 0.01
    regexp {magscale (\d+) (\d+)} $text -> num den
    if {[info exists num]} {set unit [expr {0.01 * $num / $den}]}
    set info [dict create d {} s {} g {} cy {} gy {} box {1e9 1e9 -1e9 -1e9}]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            if {$layer in {checkpaint labels properties}} continue
            lassign [dict get $info box] bx0 by0 bx1 by1
            dict set info box [list [expr {min($bx0, $x0 * $unit)}] [expr {min($by0, $y0 * $unit)}] \
                [expr {max($bx1, $x1 * $unit)}] [expr {max($by1, $y1 * $unit)}]]
            if {[string match *diffc $layer]} {
                dict lappend info cy [expr {$y0 * $unit}] [expr {$y1 * $unit}]
                set contacts([expr {($x0 + $x1) / 2}]) [expr {($y0 + $y1) / 2.0 * $unit}]
            }
            if {$layer eq "polycont"} {
                dict lappend info gy [expr {$y0 * $unit}] [expr {$y1 * $unit}]
            }
        }
        if {[regexp {^rlabel (\S+) (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> lay x y label]} {
            set point [list [expr {$x * $unit}] [expr {$y * $unit}]]
            if {[string match G* $label]} {dict lappend info g $point}
        }
    }

    # contacts alternate drain and source from the left; the generator leaves the last
    # contact of an even finger count without a label
    set kind d
    foreach x [lsort -integer [array names contacts]] {
        dict lappend info $kind [list [expr {$x * $unit}] $contacts($x)]
        set kind [expr {$kind eq "d" ? "s" : "d"}]
    }
    return $info
}

proc extent {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# pins: list of {net x y kind} on metal2, facing the channel; kind is g for a gate, t for a tie
set pins {}
proc pin {net x y {kind -}} {
    global pins
    lappend pins [list $net [ongrid $x] [ongrid $y] $kind]
}

# MOS device at origin (ox, oy): gates joined on metal1 at the channel side, drains on a
# metal2 bar beyond them, sources on a metal1 bar on the far side. Pins: source at the left,
# drain in the middle, gate at the right, or the other way round when mirrored. On a short
# device with one drain contact the drain pin sits next to the gate pin, as far as it can get
# from the source. dir is +1 when the channel lies above.
# Each drain contact drops its via on the far side, because a via on a narrow contact
# leaves its metal1 too close to the gate contact (M1.b).
proc mos {info ox oy dir d g s {mirrored 0}} {
    lassign [dict get $info box] bx0 by0 bx1 by1
    lassign [extent [dict get $info cy]] cy0 cy1
    lassign [extent [dict get $info gy]] gy0 gy1
    set gx {}
    foreach point [dict get $info g] {lappend gx [lindex $point 0]}
    lassign [extent $gx] gx0 gx1
    if {$dir > 0} {
        set gy0 [expr {max($gy0, $cy1 + 0.2)}]
        set gy1 [expr {max($gy1, $gy0 + 0.2)}]
    } else {
        set gy1 [expr {min($gy1, $cy0 - 0.2)}]
        set gy0 [expr {min($gy0, $gy1 - 0.2)}]
    }
    set gate [expr {$oy + ($gy0 + $gy1) / 2.0}]
    set edge [expr {$oy + ($dir > 0 ? $cy0 : $cy1)}]
    set dvia [expr {$edge - $dir * 0.3}]
    set far [expr {$edge - $dir * 1.05}]
    set dbar [expr {$gate + $dir * 0.65}]
    set left [expr {$ox + $bx0 - 0.6}]
    set right [expr {$ox + $bx1 + 0.6}]
    if {$mirrored} {
        set gatepin $left
        set sourcepin $right
    } else {
        set gatepin $right
        set sourcepin $left
    }

    # gates, on a bar clear of the contacts: narrow devices have their gate contact close
    rect metal1 [expr {min($ox + $gx0 - 0.2, $gatepin - 0.15)}] [expr {$oy + $gy0}] \
        [expr {max($ox + $gx1 + 0.2, $gatepin + 0.15)}] [expr {$oy + $gy1}]
    via via1 $gatepin $gate
    pin $g $gatepin $gate g

    # drains
    set dx {}
    foreach point [dict get $info d] {
        set x [expr {$ox + [lindex $point 0]}]
        lappend dx $x
        rect metal1 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] $dvia
        rect via1 [expr {$x - 0.15}] [expr {$dvia - 0.15}] [expr {$x + 0.15}] [expr {$dvia + 0.15}]
        wire metal2 $x $dvia $x $dbar
    }
    set x [lindex [lsort -real $dx] [expr {[llength $dx] / 2}]]
    if {[llength $dx] == 1 && $bx1 - $bx0 < 2.5} {
        set x [expr {$mirrored ? $left + 0.9 : $right - 0.9}]
    }
    set x [expr {min(max($x, $left + 0.9), $right - 0.9)}]
    lassign [extent [concat $dx $x]] dx0 dx1
    wire metal2 $dx0 $dbar $dx1 $dbar
    pin $d $x $dbar

    # sources
    foreach point [dict get $info s] {
        set x [expr {$ox + [lindex $point 0]}]
        rect metal1 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] $far
    }
    if {$mirrored} {
        wire metal1 [expr {$ox + $bx0 + 0.1}] $far $right $far
    } else {
        wire metal1 $left $far [expr {$ox + $bx1 - 0.1}] $far
    }
    via via1 $sourcepin $far
    wire metal2 $sourcepin $far $sourcepin $dbar
    pin $s $sourcepin $dbar
}

# MIM capacitor at origin (ox, oy): the bottom plate leaves on a metal5 tab to the left, the
# top plate on TopMetal1 to a TopVia1 pad at the right; both come down to metal2. The pad sits
# padgap clear of the bottom plate: on Cf, a lone cell extracted in Magic has 0.35 fF between
# the plates' wiring with 0.6 um and 0.26 fF with 4.6 um, and 0.13 fF of that is the bare cell's.
proc mim {info ox oy dir top bottom} {
    global padgap
    lassign [dict get $info box] bx0 by0 bx1 by1
    set y [expr {$oy + ($dir > 0 ? $by1 + 0.6 : $by0 - 0.6)}]

    set x [expr {$ox + $bx0 - 0.6}]
    rect metal5 $x [expr {$oy - 0.4}] [expr {$ox + $bx0 + 0.1}] [expr {$oy + 0.4}]
    via {via4 via3 via2} [expr {$x + 0.15}] $oy
    wire metal2 [expr {$x + 0.15}] $oy [expr {$x + 0.15}] $y
    pin $bottom [expr {$x + 0.15}] $y

    set x [expr {$ox + $bx1 + $padgap}]
    rect metal6 [expr {$ox - 0.82}] [expr {$oy - 0.82}] [expr {$x + 1.64}] [expr {$oy + 0.82}]
    rect via5 [expr {$x + 0.25}] [expr {$oy - 0.57}] [expr {$x + 1.39}] [expr {$oy + 0.57}]
    rect metal5 [expr {$x + 0.15}] [expr {$oy - 0.67}] [expr {$x + 1.49}] [expr {$oy + 0.67}]
    via {via4 via3 via2} [expr {$x + 0.82}] $oy
    wire metal2 [expr {$x + 0.82}] $oy [expr {$x + 0.82}] $y
    pin $top [expr {$x + 0.82}] $y
}

# tap strip of the given diffusion along y; returns the x of its pin at the left end
proc tapstrip {diff contact x0 x1 y} {
    rect $diff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect $contact [expr {$x0 + 0.15}] [expr {$y - 0.08}] [expr {$x1 - 0.15}] [expr {$y + 0.08}]
    wire metal1 $x0 $y $x1 $y
    via via1 $x0 $y
    return $x0
}

# generate every device once and read its geometry
file delete -force [file dirname $output]/cells
file mkdir [file dirname $output]/cells
cd [file dirname $output]/cells
load core -silent
snap internal
set generator {nmos sg13g2::sg13_lv_nmos pmos sg13g2::sg13_lv_pmos cmim sg13g2::cap_cmim}
set names {}
set block 0
foreach line [split $devices \n] {
    if {[string trim $line] eq ""} {incr block; continue}
    set blockof([lindex $line 0]) $block
}
foreach {name kind w l nf row net1 net2 net3 net4} $devices {
    lappend names $name
    set params [list w [expr {double($w) / $nf}] l $l nf $nf doports 1]
    switch $kind {
        nmos {lappend params topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 conn_gates 0}
        pmos {lappend params topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 conn_gates 0}
        cmim {set params [list w $w l $l wmin 1.14 lmin 1.14 doports 1]}
    }
    set cell [magic::gencell_makecell [dict get $generator $kind] {*}$params]
    if {![file exists $cell.mag]} {writeall force $cell}
    set device($name) [list $kind $row $cell [cellinfo $cell] $net1 $net2 $net3 $net4]
}
load core

# place the rows: x positions, well islands on the p row
foreach row {n p} {
    set x 1.5
    set previous ""
    set islands($row) {}
    foreach name $names {
        lassign $device($name) kind r cell info
        if {$r ne $row} continue
        lassign [dict get $info box] bx0 by0 bx1 by1
        set bulk [lindex $device($name) 7]
        if {$row eq "p" && $bulk ne $previous} {
            if {$previous ne ""} {set x [expr {$x + $wellgap}]}
            lappend islands($row) [list $bulk $x {}]
            set x [expr {$x + 0.9}]
            set previous $bulk
        }
        set start($name) $x
        if {$kind eq "cmim"} {
            set x [expr {$x + 0.9}]
            set origin($name) [expr {$x - $bx0}]
            set x [expr {$x + $bx1 - $bx0 + $padgap + 1.8 + $margin}]
        } else {
            set origin($name) [expr {$x + $margin - $bx0}]
            set x [expr {$x + $bx1 - $bx0 + 2 * $margin}]
        }
        if {$row eq "p"} {
            lset islands($row) end 2 [concat [lindex $islands($row) end 2] $name]
        }
    }
    set width($row) $x
}

# align each pair of anchors in turn: every device of the row that reaches its anchor first
# moves right from there by the difference
foreach {nanchor panchor} $align {
    set left(n) [expr {$origin($nanchor) + [lindex [dict get [lindex $device($nanchor) 3] box] 0]}]
    set left(p) [expr {$origin($panchor) + [lindex [dict get [lindex $device($panchor) 3] box] 0]}]
    set row [expr {$left(p) > $left(n) ? "n" : "p"}]
    set shift [expr {abs($left(p) - $left(n))}]
    set anchor [expr {$row eq "n" ? $nanchor : $panchor}]
    set from $start($anchor)
    foreach name $names {
        if {$blockof($name) == $blockof($anchor)} {set from [expr {min($from, $start($name))}]}
    }
    foreach name $names {
        lassign $device($name) kind r
        if {$r eq $row && $start($name) >= $from} {
            set origin($name) [expr {$origin($name) + $shift}]
            set start($name) [expr {$start($name) + $shift}]
        }
    }
    set width($row) [expr {$width($row) + $shift}]
    if {$row eq "p"} {
        set moved {}
        foreach island $islands(p) {
            lassign $island bulk x0 members
            if {$x0 >= $from - 0.9 - 1e-6} {set x0 [expr {$x0 + $shift}]}
            lappend moved [list $bulk $x0 $members]
        }
        set islands(p) $moved
    }
}

# rows in y: every device's channel-side edge on one line, so that small devices beside tall
# ones keep their pins close to the channel; the n row's edge at y = 0, the channel above it,
# then the p row
set channel0 2.2
set channel1 [expr {$channel0 + $pitch * ([llength $tracks] - 1)}]
set pedge [expr {$channel1 + 2.4}]

# devices and their local wiring
set nfar 0
set pfar $pedge
foreach name $names {
    lassign $device($name) kind row cell info net1 net2 net3 net4
    lassign [dict get $info box] bx0 by0 bx1 by1
    set oy [expr {$row eq "n" ? -$by1 : $pedge - $by0}]
    set offset($name) $oy
    set dir [expr {$row eq "n" ? 1 : -1}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $origin($name)] [ongrid $oy]
    if {$kind eq "cmim"} {
        mim $info $origin($name) $oy $dir $net1 $net2
    } else {
        mos $info $origin($name) $oy $dir $net1 $net2 $net3 [expr {$name in $mirrored}]
        lassign [extent [dict get $info cy]] cy0 cy1
        set nfar [expr {min($nfar, $oy + $cy0)}]
        set pfar [expr {max($pfar, $oy + $cy1)}]
    }
}

# substrate ties under the n row, well ties over each p island
set y [expr {$nfar - 2.0}]
set x [tapstrip psd psc 0.6 $width(n) $y]
wire metal2 $x $y $x [expr {$channel0 - 1.0}]
pin vss $x [expr {$channel0 - 1.0}] t
set y [expr {$pfar + 2.0}]
foreach island $islands(p) {
    lassign $island bulk x0 members
    set x1 0
    set wy0 1e9
    foreach name $members {
        lassign [dict get [lindex $device($name) 3] box] bx0 by0 bx1 by1
        set x1 [expr {max($x1, $origin($name) + $bx1)}]
        set wy0 [expr {min($wy0, $offset($name) + $by0)}]
    }
    rect nwell [expr {$x0 - 0.4}] $wy0 [expr {$x1 + 0.4}] [expr {$y + 0.6}]
    tapstrip nsd nsc [expr {$x0 + 0.15}] [expr {$x1 - 0.15}] $y

    # A mirrored device at the island's right end with its source on the well's own net takes
    # the tie on its source column, so that a well on a node of the feedback (bs) adds no wire
    # into the middle of the input's devices.
    set last [lindex $members end]
    lassign $device($last) kind row cell info d g s
    if {$last in $mirrored && $s eq $bulk} {
        set x [expr {$origin($last) + [lindex [dict get $info box] 2] + 0.6}]
        wire metal1 [expr {$x1 - 0.15}] $y $x $y
        via via1 $x $y
        lassign [extent [dict get $info cy]] cy0 cy1
        wire metal2 $x $y $x [expr {$offset($last) + $cy1 + 1.05}]
        if {$bulk in $overtop} {
            set pins [lmap item $pins {
                if {[lindex $item 0] eq $bulk && abs([lindex $item 1] - $x) < 0.01} continue
                set item
            }]
        }
        continue
    }
    set x [expr {$x0 + 0.15}]
    wire metal2 $x $y $x [expr {$channel1 + 1.0}]
    pin $bulk $x [expr {$channel1 + 1.0}] t
}

# wells joined over the p row on metal3, along their tie strips
foreach net $overtop {
    set ends {}
    foreach island $islands(p) {
        lassign $island bulk x0
        if {$bulk ne $net} continue
        via via2 [expr {$x0 + 0.15}] $y
        lappend ends [expr {$x0 + 0.15}]
    }
    lassign [extent $ends] x0 x1
    wire metal3 $x0 $y $x1 $y
}

# channel: metal3 tracks; n pins come down on metal2, p pins on metal4
set index 0
foreach entry $tracks {
    foreach net $entry {
        set span($net) {}
        set trackY($net) [expr {$channel0 + $pitch * $index}]
    }
    incr index
}
# A gate or well tie pin and the next pin in its row, when they are of one net and close, are
# joined by a metal2 jog, so that the pair needs one wire into the channel. The jog runs at the
# gate's height, or at the other pin's height beside a tie, which both columns reach.
set routed {}
foreach row {n p} {
    set side [lsort -real -index 1 [lmap item $pins {
        lassign $item net x y
        if {($y < $channel0) != ($row eq "n")} continue
        set item
    }]]
    set skip -1
    for {set i 0} {$i < [llength $side]} {incr i} {
        if {$i == $skip} continue
        set item [lindex $side $i]
        set next [lindex $side [expr {$i + 1}]]
        lassign $item net x y kind
        lassign $next nextnet nextx nexty nextkind
        if {[llength $next] && $nextnet eq $net && $nextx - $x < 1.3
                && ($kind in {g t} || $nextkind in {g t})} {
            if {$kind eq "g"} {
                set jy $y
            } elseif {$nextkind eq "g"} {
                set jy $nexty
            } else {
                set jy [expr {$kind eq "t" ? $nexty : $y}]
            }
            wire metal2 $x $jy $nextx $jy
            if {$y != $jy} {wire metal2 $x $y $x $jy}
            set skip [expr {$i + 1}]
        }
        lappend routed $item
    }
}
set pins $routed
foreach item $pins {
    lassign $item net x y
    if {![info exists span($net)]} {error "net $net has no track"}
    lappend span($net) $x
}

# A port that no device reaches still gets a stub past the last pin, so the cell keeps its
# port list and its extraction stays pin-compatible with the pixel.
lassign [extent [lmap item $pins {lindex $item 1}]] - last
foreach net $ports {
    if {[info exists span($net)] && [llength $span($net)] == 0} {
        set span($net) [list [expr {$last + 1.0}] [expr {$last + 2.0}]]
    }
}
# each net's span into the log, for assigning the tracks
foreach net [lsort [array names span]] {
    if {[llength $span($net)] == 0} continue
    lassign [extent $span($net)] x0 x1
    puts [format "span %-6s %8.2f %8.2f" $net $x0 $x1]
}

# Bootstrap shields: the shield net (sfo, which follows out) runs on both tracks beside the
# shielded net over its length, so that most of out's track and the pins' wires see sfo rather
# than the substrate. On the shield net's own track its span grows; on the other track a piece
# is drawn between the neighbours there and joined to a pin wire of the shield net crossing it.
set pieces {}
foreach {shield net} $shields {
    lassign [extent $span($net)] a b
    set lo [expr {$a - 0.5}]
    set hi [expr {$b + 0.5}]
    set index [lsearch -exact [lmap entry $tracks {expr {$net in $entry}}] 1]
    foreach t [list [expr {$index - 1}] [expr {$index + 1}]] {
        set entry [lindex $tracks $t]
        if {$shield in $entry} {
            set span($shield) [concat $span($shield) $lo $hi]
            continue
        }
        set ty [expr {$channel0 + $pitch * $t}]
        set crossing ""
        foreach item $pins {
            lassign $item pnet px py
            if {$pnet ne $shield || $px < $lo || $px > $hi} continue
            if {($py < $ty && $trackY($shield) > $ty) || ($py > $ty && $trackY($shield) < $ty)} {
                set crossing $px
            }
        }
        if {$crossing eq ""} {error "no wire of $shield crosses track $t to hold its shield"}
        set x0 $lo
        set x1 $hi
        foreach other $entry {
            if {[llength $span($other)] == 0} continue
            lassign [extent $span($other)] c d
            if {$d < $x0 - 0.8 || $c > $x1 + 0.8} continue
            if {$c > $crossing} {
                set x1 [expr {min($x1, $c - 0.8)}]
            } elseif {$d < $crossing} {
                set x0 [expr {max($x0, $d + 0.8)}]
            } else {
                error "$other leaves no room for the shield on track $t"
            }
        }
        lappend pieces [list $shield $x0 $x1 $ty $crossing]
    }
}
foreach piece $pieces {
    lassign $piece shield x0 x1 ty crossing
    wire metal3 $x0 $ty $x1 $ty
    via [expr {$ty < $trackY($shield) ? "via2" : "via3"}] $crossing $ty
}

foreach entry $tracks {
    set end -1e9
    foreach net [lsort -command {apply {{a b} {
            upvar span span
            expr {[lindex [extent $span($a)] 0] < [lindex [extent $span($b)] 0] ? -1 : 1}}}} $entry] {
        if {$net eq "-" || [llength $span($net)] == 0} continue
        lassign [extent $span($net)] x0 x1
        if {$x0 < $end + 0.8} {error "$net overlaps its neighbour on track [list $entry]"}
        set end $x1
        set ty $trackY($net)
        wire metal3 [expr {$x0 - 0.15}] $ty [expr {$x1 + 0.15}] $ty
        if {$net in $ports} {
            box values [ongrid [expr {$x0 - 0.15}]] [ongrid [expr {$ty - 0.15}]] \
                [ongrid [expr {$x0 + 0.15}]] [ongrid [expr {$ty + 0.15}]]
            label $net c metal3
            port make
        }
    }
}
foreach item $pins {
    lassign $item net x y
    set ty $trackY($net)
    if {$y < $ty} {
        wire metal2 $x $y $x $ty
        via via2 $x $ty
    } else {
        via {via2 via3} $x $y
        wire metal4 $x $y $x $ty
        via via3 $x $ty
    }
    lappend landings($net) $x
}

# landing pads of one net closer than a pad's width leave notches in metal3 (M3.b): fill them
foreach net [array names landings] {
    set ty $trackY($net)
    set previous ""
    foreach x [lsort -real $landings($net)] {
        if {$previous ne "" && $x - $previous < 0.7} {
            rect metal3 [expr {$previous - 0.225}] [expr {$ty - 0.225}] [expr {$x + 0.225}] [expr {$ty + 0.225}]
        }
        set previous $x
    }
}

select top cell
puts "core: [box values]"
gds write $output

quit -noprompt
