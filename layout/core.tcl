# Cliset core layout

# Every device comes from the kit's Magic generators (MIM capacitors are painted,
# because the generator stops at 30 um and the schematic asks for 40.8 um).
# Each pin gets a Metal2 riser to a Metal3 track of its net in the channel
# beside its row, and each track reaches the net's Metal4 trunk on the left.
# A column written as - is a node inside a series stack, joined by its shared
# diffusion alone, and gets no riser.

drc off
cellname rename (UNNAMED) core
load core

set pitch 0.6
set gap 2.0
set channel_margin 0.8
set pins {}
set nets {}

# Layout rows, top first
set rows {
    {
        {mos pmos mpsc 9.6 16 {vcmp vcmp vcmp vcmp vcmp vcmp vcmp vcmp vcmp vcmp vcmp vcmp vcmp vcmp vcmp vcmp vcmp vcmp vcmp vcmp}
            {vdd topp vdd topn vdd topn vdd topp vdd topp vdd topn vdd topn vdd topp vdd topp vdd topn vdd} vdd}
    }
    {
        {mos pmos mt 6.4 16 {vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp}
            {vdd pairsrc vdd pairsrc vdd pairsrc vdd pairsrc vdd pairsrc vdd} vdd}
        {mos pmos mb2 6.4 16 {vbp} {vdd vbp} vdd}
        {mos pmos mgtp 1.6 16 {vbp} {vdd bstp} vdd}
        {mos pmos mgtn 1.6 16 {vbp} {vdd bstn} vdd}
        {mos pmos mlp 9.6 16 {vcmp} {vdd vcmp} vdd}
    }
    {
        {mos pmos mptc1 6.4 16 {vbp vbp vbp vbp} {vdd - - - spc1} vdd}
        {mos pmos mptc2 6.4 16 {vbp vbp vbp vbp} {vdd - - - spc2} vdd}
        {mos pmos mptd1 6.4 16 {vbp vbp vbp vbp} {vdd - - - spd1} vdd}
        {mos pmos mptd2 6.4 16 {vbp vbp vbp vbp} {vdd - - - spd2} vdd}
    }
    {
        {mos pmos dummyleft 12 1.6 {pairsrc} {pairsrc pairsrc} pairsrc}
        {mos pmos mip1 12 1.6 {vgp} {pairsrc foldn} pairsrc}
        {mos pmos min1 12 1.6 {vgn} {pairsrc foldp} pairsrc}
        {mos pmos min2 12 1.6 {vgn} {pairsrc foldp} pairsrc}
        {mos pmos mip2 12 1.6 {vgp} {pairsrc foldn} pairsrc}
        {mos pmos min3 12 1.6 {vgn} {pairsrc foldp} pairsrc}
        {mos pmos mip3 12 1.6 {vgp} {pairsrc foldn} pairsrc}
        {mos pmos mip4 12 1.6 {vgp} {pairsrc foldn} pairsrc}
        {mos pmos min4 12 1.6 {vgn} {pairsrc foldp} pairsrc}
        {mos pmos min5 12 1.6 {vgn} {pairsrc foldp} pairsrc}
        {mos pmos mip5 12 1.6 {vgp} {pairsrc foldn} pairsrc}
        {mos pmos dummyright 12 1.6 {pairsrc} {pairsrc pairsrc} pairsrc}
    }
    {
        {mos pmos mpcp 4 2 {vbpc vbpc vbpc vbpc vbpc vbpc vbpc vbpc vbpc vbpc} {topp oap topp oap topp oap topp oap topp oap topp} vdd}
        {mos pmos mpcn 4 2 {vbpc vbpc vbpc vbpc vbpc vbpc vbpc vbpc vbpc vbpc} {topn oan topn oan topn oan topn oan topn oan topn} vdd}
        {mos pmos mb4 4 2 {vbpc vbpc} {nbpr vbpc nbpr} vdd}
        {mos pmos mb5 4 2 {vbpc vbpc} {nxr vcn nxr} vdd}
        {mos pmos mbp 4 18 {vbpc} {vdd nbpr} vdd}
        {mos pmos mbx 4 18 {vbpc} {vdd nxr} vdd}
        {mos pmos mgrp 8 4 {vfref} {bstp bldp} vdd}
        {mos pmos mgfp 8 4 {foldp} {bstp vbcp} vdd}
        {mos pmos mgfn 8 4 {foldn} {bstn vbcn} vdd}
        {mos pmos mgrn 8 4 {vfref} {bstn bldn} vdd}
        {mos pmos mrd 2.4 1.6 {refdiode} {vdd refdiode} vdd}
        {mos pmos mpc1 2 1 {oap} {spc1 vss} vdd}
        {mos pmos mpc2 2 1 {vcmref} {spc2 vcmn} vdd}
        {mos pmos mpd2 2 1 {vcmref} {spd2 vcmn} vdd}
        {mos pmos mpd1 2 1 {oan} {spd1 vss} vdd}
    }
    {
        {mos nmos ms 2.4 8 {ibias ibias ibias ibias ibias ibias ibias ibias ibias ibias ibias ibias}
            {vss foldp vss foldn vss foldn vss foldp vss foldp vss foldn vss} vss}
        {mos nmos msc 1.2 8 {vcmn vcmn vcmn vcmn vcmn vcmn vcmn vcmn vcmn vcmn vcmn vcmn vcmn vcmn vcmn vcmn}
            {vss foldp vss foldn vss foldn vss foldp vss foldp vss foldn vss foldn vss foldp vss} vss}
        {mos nmos mcp 4 4 {vbcp vbcp vbcp vbcp vbcp vbcp vbcp vbcp vbcp vbcp} {foldp oap foldp oap foldp oap foldp oap foldp oap foldp} vss}
        {mos nmos mcn 4 4 {vbcn vbcn vbcn vbcn vbcn vbcn vbcn vbcn vbcn vbcn} {foldn oan foldn oan foldn oan foldn oan foldn oan foldn} vss}
    }
    {
        {mos nmos mb0 2.4 8 {ibias ibias} {vss ibias vss} vss}
        {mos nmos mb1 2.4 8 {ibias} {vss nb1} vss}
        {mos nmos mb3 2.4 8 {ibias} {vss vbpc} vss}
        {mos nmos mb1c 2.4 8 {vcn} {nb1 vbp} vss}
        {mos nmos mb6 2.4 8 {vcn} {vfref vcn} vss}
        {mos nmos mbn 1.2 24 {vcn} {vss vfref} vss}
        {mos nmos mgdp 1.2 16 {bldp} {vss bldp} vss}
        {mos nmos mgop 1.2 16 {bldp} {vss vbcp} vss}
        {mos nmos mgon 1.2 16 {bldn} {vss vbcn} vss}
        {mos nmos mgdn 1.2 16 {bldn} {vss bldn} vss}
        {mos nmos mln 1.2 8 {vcmn} {vss vcmn} vss}
    }
    {
        {mos nmos mna1 2 1 {oap} {sna1 vdd} vss}
        {mos nmos mna2 2 1 {vcmref} {sna2 vcmp} vss}
        {mos nmos mnb2 2 1 {vcmref} {snb2 vcmp} vss}
        {mos nmos mnb1 2 1 {oan} {snb1 vdd} vss}
        {mos nmos mnta1 2.4 8 {ibias ibias ibias ibias} {vss - - - sna1} vss}
        {mos nmos mnta2 2.4 8 {ibias ibias ibias ibias} {vss - - - sna2} vss}
        {mos nmos mntb2 2.4 8 {ibias ibias ibias ibias} {vss - - - snb2} vss}
        {mos nmos mntb1 2.4 8 {ibias ibias ibias ibias} {vss - - - snb1} vss}
    }
    {
        {res rhigh rsa 1170 26 refdiode vcmref}
        {res rhigh rsb 1830 30 vcmref vss}
        {res rhigh rpdc 845 17 spc1 spc2}
        {res rhigh rpdd 845 17 spd1 spd2}
        {res rhigh rnda 845 17 sna1 sna2}
        {res rhigh rndb 845 17 snb1 snb2}
    }
    {
        {mim cop oap vss}
        {mim con oan vss}
    }
}

# Rows that get a Metal1 ring to vss, and the pair row with its own shared well
set styles {guarded guarded guarded pair guarded plain plain plain plain plain}

# Paint one rectangle, in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Round to the 5 nm grid
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Record a pin that a riser takes up or down to its net
proc pin {net x y side row} {
    lappend ::pins [list $net [grid $x] [grid $y] $side $row]
    if {[lsearch -exact $::nets $net] < 0} {lappend ::nets $net}
}

# Place a MOS with one gate net per finger and one net per diffusion column
proc place_mos {row x y kind name w l gates columns bulk {guard 1}} {
    set fingers [llength $gates]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    # Move a narrow device's dog-bone contacts away from its gate contact
    set reach 0.19
    if {$w < 0.3} {set reach 0.38}
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $fingers guard $guard topc 1 botc 0 set_y_to_guard 0.37 gate_to_diffcont $reach
    select cell $name
    set fixed [cellname property [instance list celldef] FIXED_BBOX]
    if {[llength $fixed] == 4} {
        lassign $fixed fx1 fy1 fx2 fy2
        set cx [expr {$x - $fx1}]
        set cy [expr {$y - $fy1}]
    } else {
        # A device with no guard ring has no fixed box, and wide ones are close enough to symmetric
        lassign [box values] bx1 by1 bx2 by2
        set cx [expr {($bx1 + $bx2) / 2.0}]
        set cy [expr {($by1 + $by2) / 2.0}]
        set fx2 [expr {$bx2 - $cx}]
        set fy2 [expr {$by2 - $cy}]
    }
    set step [expr {$l + 2 * $reach}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set column [expr {$cx + ($k - $fingers / 2.0) * $step}]
        if {[lindex $columns $k] ne "-"} {pin [lindex $columns $k] $column $cy down $row}
        if {$w < 0.3} {
            rect metal1 [expr {$column - 0.15}] [expr {$cy - 0.3}] [expr {$column + 0.15}] [expr {$cy + 0.025}]
        }
        if {$k < $fingers} {
            pin [lindex $gates $k] [expr {$column + $step / 2.0}] $cy up $row
        }
    }

    # Tie the guard ring at its lower left corner
    if {$guard} {
        set rx [expr {$cx + $fx1}]
        set ry [expr {$cy + $fy1}]
        rect metal1 [expr {$rx - 0.15}] $ry [expr {$rx + 0.15}] [expr {$cy + $fy2}]
        tie $bulk $rx $ry $row
    }
    return [list [expr {$cx + $fx2}] [expr {$cy + $fy2}]]
}

# Take a ring or tap up to Metal2 at one corner
proc tie {net x y row} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.23}] [expr {$x + 0.13}] [expr {$y + 0.23}]
    pin $net $x $y down $row
}

# Draw a tap ring on its centre line, with contacts clear of the corners
proc ring {x1 y1 x2 y2 kind net row} {
    if {$kind eq "n"} {
        set diffusion nsubdiff
        set contact nsubdiffcont
    } else {
        set diffusion psubdiff
        set contact psubdiffcont
    }
    foreach {half layer} [list 0.15 $diffusion 0.1 metal1] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    rect $contact [expr {$x1 + 0.4}] [expr {$y1 - 0.08}] [expr {$x2 - 0.4}] [expr {$y1 + 0.08}]
    rect $contact [expr {$x1 + 0.4}] [expr {$y2 - 0.08}] [expr {$x2 - 0.4}] [expr {$y2 + 0.08}]
    rect $contact [expr {$x1 - 0.08}] [expr {$y1 + 0.4}] [expr {$x1 + 0.08}] [expr {$y2 - 0.4}]
    rect $contact [expr {$x2 - 0.08}] [expr {$y1 + 0.4}] [expr {$x2 + 0.08}] [expr {$y2 - 0.4}]
    tie $net $x1 $y1 $row
}

# Place a resistor as straight segments in series, joined on Metal2 at alternate ends
proc place_res {row x y kind name length segments first last} {
    set piece [grid [expr {double($length) / $segments}]]
    set spacing 1.5
    set heads {}
    for {set k 0} {$k < $segments} {incr k} {
        set sx [expr {$x + 0.5 + $k * $spacing}]
        box [format %.3fum $sx] [format %.3fum $y] [format %.3fum $sx] [format %.3fum $y]
        magic::gencell sg13g2::$kind ${name}_$k w 0.5 l $piece guard 0 bar 0
        select cell ${name}_$k
        lassign [box values] bx1 by1 bx2 by2
        set cx [expr {($bx1 + $bx2) / 2.0}]
        set cy [expr {($by1 + $by2) / 2.0}]
        set head [expr {$piece / 2.0 + 0.24}]
        lappend heads [list $cx [expr {$cy + $head}] [expr {$cy - $head}]]
    }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? 2 : 1}]
        set left [lindex $heads $k]
        set right [lindex $heads [expr {$k + 1}]]
        set hy [lindex $left $side]
        rect metal2 [expr {[lindex $left 0] - 0.18}] [expr {$hy - 0.15}] [expr {[lindex $right 0] + 0.18}] [expr {$hy + 0.15}]
    }
    set start [lindex $heads 0]
    pin $first [lindex $start 0] [lindex $start 1] up $row
    set end [lindex $heads end]
    if {$segments % 2 == 0} {
        pin $last [lindex $end 0] [lindex $end 1] up $row
    } else {
        pin $last [lindex $end 0] [lindex $end 2] down $row
    }
    return [list [expr {[lindex $end 0] + 0.5}] [expr {$by2}]]
}

# Step down from Metal5 to a Metal2 pin through staggered vias
proc stair {x y} {
    rect via4 [expr {$x - 0.15}] [expr {$y + 1.05}] [expr {$x + 0.15}] [expr {$y + 1.35}]
    rect metal4 [expr {$x - 0.2}] [expr {$y + 0.4}] [expr {$x + 0.2}] [expr {$y + 1.4}]
    rect via3 [expr {$x - 0.15}] [expr {$y + 0.45}] [expr {$x + 0.15}] [expr {$y + 0.75}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.8}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Paint a 40.8 um MIM with its plates brought down to Metal2 below it
proc place_mim {row x y name top bottom} {
    set half 20.4
    set cx [expr {$x + 21.0}]
    set cy [expr {$y + 28.0}]
    rect metal5 [expr {$cx - 21.0}] [expr {$cy - 21.0}] [expr {$cx + 21.0}] [expr {$cy + 21.0}]
    rect mimcap [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    rect mimcc [expr {$cx - $half + 0.2}] [expr {$cy - $half + 0.2}] [expr {$cx + $half - 0.2}] [expr {$cy + $half - 0.2}]

    # Bring the top plate out on TopMetal1 to a TopVia1 beside the plate
    set tx [expr {$cx + 10.0}]
    rect metal6 [expr {$tx - 1.0}] [expr {$cy - 24.6}] [expr {$tx + 1.0}] [expr {$cy - 18.0}]
    rect via5 [expr {$tx - 0.45}] [expr {$cy - 24.3}] [expr {$tx + 0.45}] [expr {$cy - 23.4}]
    rect metal5 [expr {$tx - 0.6}] [expr {$cy - 25.8}] [expr {$tx + 0.6}] [expr {$cy - 23.2}]
    stair $tx [expr {$cy - 27.0}]
    pin $top $tx [expr {$cy - 27.0}] down $row

    # Bring the bottom plate down on a Metal5 tab
    set bx [expr {$cx - 10.0}]
    rect metal5 [expr {$bx - 0.6}] [expr {$cy - 25.8}] [expr {$bx + 0.6}] [expr {$cy - 21.0}]
    stair $bx [expr {$cy - 27.0}]
    pin $bottom $bx [expr {$cy - 27.0}] down $row
    return [list [expr {$cx + 21.0}] [expr {$cy + 21.0}]]
}

# Count the nets of each channel before placing, so that rows can be stacked bottom up
proc element_nets {element} {
    set up {}
    set down {}
    switch [lindex $element 0] {
        mos {
            lassign $element kind type name w l gates columns bulk
            set up $gates
            set down [lsearch -all -inline -not -exact [concat $columns [list $bulk]] -]
        }
        res {
            lassign $element kind type name length segments first last
            set up [list $first]
            if {$segments % 2 == 0} {lappend up $last} else {lappend down $last}
        }
        mim {
            lassign $element kind name top bottom
            set down [list $top $bottom]
        }
    }
    return [list $up $down]
}

set count [llength $rows]
set left 0.0
set first_column 0.0
set channels {}

# Leave room on the left for one Metal4 trunk per net
set all_nets {}
foreach row $rows {
    foreach element $row {
        foreach side [element_nets $element] {
            foreach net $side {
                if {[lsearch -exact $all_nets $net] < 0} {lappend all_nets $net}
            }
        }
    }
}
if {[lsearch -exact $all_nets vss] < 0} {lappend all_nets vss}
set all_nets [lsort $all_nets]
set x_start [expr {[llength $all_nets] * $pitch + 3.0}]

# Stack rows from the bottom, each between its lower and upper channel
set y 0.0
for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
    set row [lindex $rows $index]
    set up {}
    set down {}
    foreach element $row {
        lassign [element_nets $element] element_up element_down
        foreach net $element_up {if {[lsearch -exact $up $net] < 0} {lappend up $net}}
        foreach net $element_down {if {[lsearch -exact $down $net] < 0} {lappend down $net}}
    }
    if {[lindex $styles $index] ne "plain" && [lsearch -exact $down vss] < 0} {lappend down vss}
    set up [lsort $up]
    set down [lsort $down]

    # Lower channel
    set tracks {}
    set k 0
    foreach net $down {
        dict set tracks $net [grid [expr {$y + $channel_margin + $k * $pitch}]]
        incr k
    }
    dict set channels "$index down" $tracks
    set y [expr {$y + 2 * $channel_margin + [llength $down] * $pitch}]

    # Row
    set style [lindex $styles $index]
    set inset [expr {$style eq "plain" ? 0.0 : 3.0}]
    set x [expr {$x_start + $inset}]
    set base [expr {$y + $inset}]
    set top $base
    foreach element $row {
        switch [lindex $element 0] {
            mos {
                lassign $element kind type name w l gates columns bulk
                set guard [expr {$style eq "pair" ? 0 : 1}]
                lassign [place_mos $index $x $base $type $name $w $l $gates $columns $bulk $guard] right upper
            }
            res {
                lassign $element kind type name length segments first last
                lassign [place_res $index $x $base $type $name $length $segments $first $last] right upper
            }
            mim {
                lassign $element kind name plate_top plate_bottom
                lassign [place_mim $index $x $base $name $plate_top $plate_bottom] right upper
            }
        }
        set x [expr {$right + $gap}]
        if {$upper > $top} {set top $upper}
    }
    set right [expr {$x - $gap}]

    # The pair shares one n-well, tied to its common source by an n ring
    if {$style eq "pair"} {
        set nx1 [expr {$x_start + 2.0}]
        set ny1 [expr {$base - 1.0}]
        set nx2 [expr {$right + 1.0}]
        set ny2 [expr {$top + 1.0}]
        rect nwell [expr {$nx1 - 0.6}] [expr {$ny1 - 0.6}] [expr {$nx2 + 0.6}] [expr {$ny2 + 0.6}]
        ring $nx1 $ny1 $nx2 $ny2 n pairsrc $index
    }

    # Ring the row to vss
    if {$style ne "plain"} {
        set px2 [expr {$right + 2.3}]
        set py2 [expr {$top + 2.3}]
        ring [expr {$x_start + 0.7}] [expr {$base - 2.3}] $px2 $py2 p vss $index
        set top [expr {$py2 + 0.15}]
    }
    set y [expr {$top + 1.0}]

    # Upper channel
    set tracks {}
    set k 0
    foreach net $up {
        dict set tracks $net [grid [expr {$y + $channel_margin + $k * $pitch}]]
        incr k
    }
    dict set channels "$index up" $tracks
    set y [expr {$y + 2 * $channel_margin + [llength $up] * $pitch + 1.0}]
}

# Risers from every pin to its track
set reach {}
foreach entry $pins {
    lassign $entry net x y side row
    set track [dict get $channels "$row $side"  $net]
    if {$side eq "down"} {
        rect metal2 [expr {$x - 0.1}] [expr {$track - 0.2}] [expr {$x + 0.1}] $y
    } else {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track + 0.2}]
    }
    rect via2 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$track + 0.13}]
    set key "$row $side $net"
    if {![dict exists $reach $key] || [dict get $reach $key] < $x} {dict set reach $key $x}
}

# Tracks out to the trunks, and the trunks themselves
set spans {}
dict for {key far} $reach {
    lassign $key row side net
    set trunk [expr {1.0 + [lsearch -exact $all_nets $net] * $pitch}]
    set track [dict get $channels "$row $side" $net]
    rect metal3 [expr {$trunk - 0.25}] [expr {$track - 0.13}] [expr {$far + 0.2}] [expr {$track + 0.13}]
    rect via3 [expr {$trunk - 0.13}] [expr {$track - 0.13}] [expr {$trunk + 0.13}] [expr {$track + 0.13}]
    if {![dict exists $spans $net]} {
        dict set spans $net [list $track $track]
    } else {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $track)}] [expr {max($high, $track)}]]
    }
}
dict for {net span} $spans {
    set trunk [expr {1.0 + [lsearch -exact $all_nets $net] * $pitch}]
    lassign $span low high
    rect metal4 [expr {$trunk - 0.13}] [expr {$low - 0.3}] [expr {$trunk + 0.13}] [expr {$high + 0.3}]
}

# Label the ports on their trunks
set order 1
foreach net {vgp vgn oap oan vcmref ibias vdd vss} {
    set trunk [expr {1.0 + [lsearch -exact $all_nets $net] * $pitch}]
    lassign [dict get $spans $net] low high
    box [format %.3fum [expr {$trunk - 0.13}]] [format %.3fum $high] [format %.3fum [expr {$trunk + 0.13}]] [format %.3fum [expr {$high + 0.2}]]
    label $net c metal4
    port make $order
    incr order
}

# Write the layout
select top cell
puts "core: [llength $pins] pins, [llength $all_nets] nets, box [box values]"
save core
gds write core.gds
quit -noprompt
