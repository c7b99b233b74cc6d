# Fixed seed, so the generated cell names and the GDS repeat from run to run.
random seed 1
cellname rename (UNNAMED) tia_core
load tia_core

# UNITS AND RULES
# Coordinates are integers in nm on the 5 nm grid, so sums stay exact.
set track 300          ;# signal track on Metal3
set wide 3600          ;# outer supply track on Metal3: 7.2 mA at the kit's 2 mA/um, against 6.8 mA peak at fast
set spine 300          ;# vertical connection on Metal4
set gap 400            ;# diffusion to diffusion inside a row
set ring 600           ;# tap ring width

# SUPPLY WIDTHS
# Metal3 track and Metal4 spine of each supply net, for its peak current at fast
# at the kit's 2 mA/um (0.6 mA up to 0.3 um) and 0.4 mA a via cut. A via array
# fills every crossing of a spine and a track. The outer avdd and avss tracks
# are the wide ones above, and the values here are for the inner ones. The
# stage outputs carry their stage's current from the PMOS rows to the NMOS
# rows, and at 0.72 um take four via3 cuts with the least capacitance.
array set rail_width {
    vdd1 2600  vss1 1600
    vdd2 2000  vss2 1400
    vdd3 800   vss3 800
    vddr 800   vssr 800
    avdd 1200  avss 1200
    n1 720     n2 720
    out 720    ref 720
}
set sleep_pull 400     ;# virtual rail at its sleep pull-down or pull-up

proc um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A via box of 0.2 um holds one 0.19 um cut; Magic fills larger boxes with cuts.
proc via {layer x y {width 200} {height 200}} {
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# Cuts that Magic puts in a via box: 0.19 um squares 5 nm inside the box, 0.22 um
# apart, or 0.29 um apart where the box is over 1.42 um both ways.
proc cuts {width height} {
    set space [expr {min($width, $height) > 1420 ? 290 : 220}]
    set pitch [expr {190 + $space}]
    return [expr {(($width - 10 + $space) / $pitch) * (($height - 10 + $space) / $pitch)}]
}

# DEVICES
# An item is {name type w l nf gate even odd}: even and odd are the nets of the
# even and odd diffusion strips, counted from the left. Sizes are in nm and w is
# one finger.
proc pitch {l} {
    return [expr {$l + 380}]
}

proc diffusion_width {item} {
    lassign $item name type w l nf
    return [expr {$nf * [pitch $l] + 300}]
}

# A row of units in common centroid, dummies at both ends and the replica unit
# in the middle: D A A R A A D.
proc centroid {prefix type w l nf active replica dummy_net} {
    set items {}
    set units [list dummy a a replica a a dummy]
    set count 0
    foreach unit $units {
        incr count
        switch $unit {
            dummy {lappend items [list ${prefix}_d$count $type $w $l $nf $dummy_net $dummy_net $dummy_net]}
            a {lappend items [list ${prefix}_a$count $type $w $l $nf {*}$active]}
            replica {lappend items [list ${prefix}_r $type $w $l $nf {*}$replica]}
        }
    }
    return $items
}

# Packs items from left to right, and returns {item xc} pairs.
proc pack {items left} {
    global gap
    set placed {}
    set x $left
    foreach item $items {
        set width [diffusion_width $item]
        lappend placed [list $item [expr {$x + $width / 2}]]
        set x [expr {$x + $width + $gap}]
    }
    return $placed
}

proc packed_right {placed} {
    lassign [lindex $placed end] item xc
    return [expr {$xc + [diffusion_width $item] / 2}]
}

# Places one device with its diffusion centred on xc. For NMOS base is the
# diffusion's bottom edge, for PMOS its top edge, so every row keeps its
# source and drain strips level on the side of its own channel.
proc place {item xc base} {
    global bare
    lassign $item name type w l nf
    set width [diffusion_width $item]
    if {$type eq "n"} {
        set left [expr {$xc - $width / 2}]
        set bottom [expr {$base - 180}]
        set contacts {topc 1 botc 0}
    } else {
        set left [expr {$xc - $width / 2 - 310}]
        set bottom [expr {$base - $w - 370}]
        set contacts {topc 0 botc 1}
    }
    box [um $left] [um $bottom] [um $left] [um $bottom]
    if {$name in $bare} {
        lappend contacts viasrc 0 viadrn 0
    }
    magic::gencell sg13g2::sg13_lv_${type}mos $name w [um $w] l [um $l] nf $nf \
        {*}$contacts viagate 0
    select cell $name
    lassign [box values] x1 y1
    if {abs($x1 * 1000 - $left) > 1 || abs($y1 * 1000 - $bottom) > 1} {
        error "$name landed at $x1 $y1, not at [um $left] [um $bottom]"
    }
    select clear
}

# STUBS
# Each row leaves a list of stubs {net x y stub width rail} per channel: the
# end of a Metal2 stub at a diffusion strip or a gate riser, to be carried to
# the net's track, the stub's own width, the channel width whose current it
# carries and the virtual rail that current comes from.
set stubs [dict create]

proc add_stub {channel net x y {stub 200} {width 0} {rail ""}} {
    global stubs
    dict lappend stubs $channel [list $net $x $y $stub $width $rail]
}

# A virtual rail in a row of the other polarity meets only its sleep pull
# (xmk1, xmk1p and the like).
proc sleep_pull {channel net} {
    expr {[string match vss* $net] && [string match p* $channel]
        || [string match vdd* $net] && [string match n* $channel]}
}

# Draws the devices of a row and their local wiring. dir is -1 for NMOS
# (source and drain strips go down, gates up) and +1 for PMOS. The strips of
# a device and net named in diverted go to that channel, not the row's own.
proc draw_row {name placed base} {
    global bare diverted
    set first [lindex $placed 0 0]
    set type [lindex $first 1]
    set dir [expr {$type eq "n" ? -1 : 1}]
    foreach pair $placed {
        lassign $pair item xc
        lassign $item device type w l nf gate even odd
        place $item $xc $base
        set pitch [pitch $l]
        set strip0 [expr {$xc - $nf * $pitch / 2}]

        # diffusion edges on the strip side and the gate side
        set near $base
        set far [expr {$base - $dir * $w}]
        set centre [expr {($near + $far) / 2}]

        # strips: Metal1 past the diffusion, via1, then the Metal2 stub
        set rail ""
        foreach net [list $even $odd] {
            if {[regexp {^v(dd|ss)[0-9r]$} $net]} {
                set rail $net
            }
        }
        # Where the pitch allows, the stub is wide: at most 0.45 um, and 0.24 um
        # from the next, the kit's space beside a line wider than 0.39 um. At a
        # 0.68 um pitch that is 0.44 um, 0.88 mA at the kit's 2 mA/um. A bare
        # device keeps 0.2 um, for less coupling between its strips.
        set stub [expr {$pitch >= 680 && $device ni $bare ? min(450, $pitch - 240) : 200}]
        for {set index 0} {$index <= $nf} {incr index} {
            set x [expr {$strip0 + $index * $pitch}]
            set net [expr {$index % 2 ? $odd : $even}]
            set end [expr {$near + $dir * 450}]
            rect metal1 [expr {$x - 150}] $centre [expr {$x + 150}] $end
            via via1 $x [expr {$near + $dir * 300}]
            rect metal2 [expr {$x - 150}] [expr {$near + $dir * 150}] [expr {$x + 150}] $end
            if {$device ni $bare} {
                rect metal2 [expr {$x - $stub / 2}] $centre [expr {$x + $stub / 2}] $end
            }
            set channel ${name}sd
            if {[dict exists $diverted "$device $net"]} {
                set channel [dict get $diverted "$device $net"]
            }
            add_stub $channel $net $x $end $stub [expr {(($index > 0) + ($index < $nf)) * $w}] $rail
        }

        # gates: Metal1 bar over the gate contacts, riser, via1, Metal2 stub
        set gate0 [expr {$strip0 + $pitch / 2}]
        set gateN [expr {$gate0 + ($nf - 1) * $pitch}]
        set padlow [expr {$far - $dir * 140}]
        set padhigh [expr {$far - $dir * 300}]
        rect metal1 [expr {$gate0 - 130}] $padlow [expr {$gateN + 130}] $padhigh
        set riser [expr {$gate0 + (($nf - 1) / 2) * $pitch}]
        set viay [expr {$far - $dir * 600}]
        rect metal1 [expr {$riser - 150}] $padlow [expr {$riser + 150}] [expr {$viay - $dir * 150}]
        via via1 $riser $viay
        rect metal2 [expr {$riser - 150}] [expr {$viay - 150}] [expr {$riser + 150}] [expr {$viay + 150}]
        add_stub ${name}g $gate $riser [expr {$viay - $dir * 150}]
    }
}

# CHANNELS
# A channel holds horizontal Metal3 tracks beside a row, one slot after another
# away from it. Nets in one slot share its height and must not overlap in x.
# Stubs come down (or up) on Metal2 and drop a via2 on their own track, so no
# wire ever crosses another on its own layer.
proc track_width {net widths} {
    global track
    if {[dict exists $widths $net]} {
        return [dict get $widths $net]
    }
    return $track
}

proc spine_half {net} {
    global spine rail_width
    if {[info exists rail_width($net)]} {
        return [expr {$rail_width($net) / 2}]
    }
    return [expr {$spine / 2}]
}

proc slot_height {nets widths} {
    set height 0
    foreach net $nets {
        set height [expr {max($height, [track_width $net $widths])}]
    }
    return $height
}

proc channel_height {slots widths} {
    set height 0
    set previous 0
    foreach nets $slots {
        set slot [slot_height $nets $widths]
        if {$previous > 0} {
            incr height [expr {max($previous, $slot) > 300 ? 450 : 300}]
        }
        incr height $slot
        set previous $slot
    }
    return $height
}

# Returns {net centre height} for every net of the channel.
proc track_centres {near dir slots widths} {
    set result {}
    set offset 0
    set previous 0
    foreach nets $slots {
        set slot [slot_height $nets $widths]
        if {$previous > 0} {
            incr offset [expr {max($previous, $slot) > 300 ? 450 : 300}]
        }
        foreach net $nets {
            lappend result $net [list [expr {$near + $dir * ($offset + $slot / 2)}] [track_width $net $widths]]
        }
        incr offset $slot
        set previous $slot
    }
    return $result
}

# Draws one channel. ends gives the spines a net's track must reach, and
# tracks collects {centre height} of every track for the spines. A slot whose
# net has no stub here is left empty. drawn collects the widths and cuts of
# the supplies for doc/rail_currents.md. own gives spines of the channel's
# own for some nets, whose tracks go to local instead. A track named in joins
# also reaches a column spine and goes to local as well.
proc draw_channel {name near dir slots widths {own {}}} {
    global stubs tracks ends drawn wide rail_width via2_cuts local joins column_width
    set centres [track_centres $near $dir $slots $widths]
    set by_net [dict create]
    foreach stub [dict get $stubs $name] {
        lassign $stub net x y
        if {![dict exists $centres $net]} {
            error "channel $name has no slot for $net"
        }
        dict lappend by_net $net $stub
    }
    foreach nets $slots {
        set spans {}
        foreach net $nets {
            if {![dict exists $by_net $net]} {
                continue
            }
            lassign [dict get $centres $net] centre height
            set xs {}
            set carried 0
            foreach stub [dict get $by_net $net] {
                lassign $stub - x y stub width
                lappend xs $x
                incr carried $width
                rect metal2 [expr {$x - $stub / 2}] $y [expr {$x + $stub / 2}] [expr {$centre + $dir * $height / 2}]
                via via2 $x $centre 200 [expr {$height - 100}]
                dict set via2_cuts "$name $x" [cuts 200 [expr {$height - 100}]]
            }
            set left [expr {[tcl::mathfunc::min {*}$xs] - 250}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 250}]
            set reach {}
            if {[dict exists $own $net]} {
                set reach [dict get $own $net]
            } elseif {[dict exists $ends $net]} {
                set reach [dict get $ends $net]
            }
            set join {}
            if {[dict exists $joins "$name $net"]} {
                set join [dict get $joins "$name $net"]
            }
            set half [spine_half $net]
            if {[info exists column_width($net)]} {
                set half [expr {max($half, $column_width($net) / 2)}]
            }
            foreach x [concat $reach $join] {
                set left [expr {min($left, $x - $half - 100)}]
                set right [expr {max($right, $x + $half + 100)}]
            }

            # tracks that carry supply current
            set carries ""
            if {$carried > 0 && [info exists rail_width($net)] && [dict size $own] == 0} {
                set key [expr {$height == $wide ? "outer" : [sleep_pull $name $net] ? "pull" : "track"}]
                set carries $key
                dict lappend drawn "$net $key" $height
            }
            rect metal3 $left [expr {$centre - $height / 2}] $right [expr {$centre + $height / 2}]
            if {[dict exists $own $net]} {
                dict lappend local $net [list $centre $height $left $right]
            } else {
                dict lappend tracks $net [list $centre $height $carries]
            }
            if {$join ne ""} {
                dict lappend local $net [list $centre $height $left $right]
            }
            foreach span $spans {
                lassign $span other a b
                if {$left < $b + 300 && $a < $right + 300} {
                    error "channel $name: $net and $other share a slot and overlap"
                }
            }
            lappend spans [list $net $left $right]
        }
    }
}

# ROWS
# A1 and the replica share each row of unit fingers, then come A2 and A3, the
# bypass switches and, in the two inner rows, the switch driver.
set cc(n3) [centroid xmf1 n 2625 130 2 {pwr avss vss1} {avdd avss vssr} avss]
set cc(n2) [centroid xmn1l n 1500 300 1 {n1 n1 vss1} {ref ref vssr} avss]
set cc(n1) [centroid xmn1 n 4000 300 1 {in n1 vss1} {ref ref vssr} avss]
set cc(p1) [centroid xmp1 p 4000 300 2 {in vdd1 n1} {ref vddr ref} avdd]
set cc(p2) [centroid xmp1l p 3000 300 1 {n1 n1 vdd1} {ref ref vddr} avdd]
set cc(p3) [centroid xmh1 p 3500 130 3 {pwr_b avdd vdd1} {avss avdd vddr} avdd]

set stage(n3) {
    {xmf2 n 4000 130 4 pwr avss vss2}
    {xmf3 n 4500 130 2 avdd avss vss3}
    {xmk1 n 1000 130 1 pwr_b vdd1 avss}
    {xmk2 n 1000 130 1 pwr_b vdd2 avss}
}
# A3's loads sit with their gate switches and pull-offs: the NMOS load by the
# gn3 spine right of the stage, the PMOS load beside A3's input in the inner
# PMOS row, which leaves A2's PMOS in p2 beside its own load. The other half
# of each transmission gate goes to the inner row of the other polarity, so
# gn3 and gp3 each cross the middle of the core once. The bypass switches
# come first in p1, which keeps in's track there short.
set stage(n2) {
    {xmn2l n 3500 300 1 n2 n2 vss2}
}
set a3_load {
    {xmn3l n 3000 300 1 gn3 out vss3}
    {xmn3o n 500 130 1 lg gn3 avss}
    {xmn3g n 3000 130 2 lg_b gn3 out}
}
set stage(n1) {
    {xmn2 n 4000 300 3 n1 n2 vss2}
    {xmp3g n 3000 130 2 lg_b gp3 out}
    {xmn3 n 3000 300 2 n2 vss3 out}
    {xms1n n 500 130 1 byp in n1}
    {xms2n n 500 130 1 byp n1 n2}
    {xms3 n 2000 130 6 lg n2 in}
}
set stage(p1) {
    {xms1p p 1000 130 1 byp_b in n1}
    {xms2p p 1000 130 1 byp_b n1 n2}
    {xmp3 p 4000 300 3 n2 vdd3 out}
    {xmp3l p 3000 300 2 gp3 vdd3 out}
    {xmp3gp p 3000 130 2 lg gp3 out}
    {xmp3o p 1000 130 1 lg_b gp3 avdd}
    {xmn3gp p 3000 130 2 lg gn3 out}
}
set stage(p2) {
    {xmp2l p 3500 300 2 n2 vdd2 n2}
    {xmp2 p 4800 300 5 n1 vdd2 n2}
}
set stage(p3) {
    {xmh2 p 4000 130 8 pwr_b avdd vdd2}
    {xmh3 p 4500 130 4 avss avdd vdd3}
    {xmk1p p 2000 130 1 pwr vss1 avdd}
    {xmk2p p 2000 130 1 pwr vss2 avdd}
}

# switch driver, NMOS and PMOS of each gate in one column: input NAND, buffer,
# delay line and NOR in the inner rows, the range select inverters, the rail
# drivers and the bypass NAND in the next ones
set driver(1) {
    {xni0 n 1000 130 1 awake aw_b nand_i}  {xpi0 p 1000 130 1 awake aw_b avdd}
    {xni0r n 1000 130 1 lg_b nand_i avss}  {xpi0r p 1000 130 1 lg_b avdd aw_b}
    {xni1 n 500 130 1 aw_b aw avss}        {xpi1 p 1000 130 1 aw_b aw avdd}
    {xnd1 n 300 1000 1 aw d1 avss}         {xpd1 p 600 1000 1 aw d1 avdd}
    {xnd2 n 300 1000 1 d1 d2 avss}         {xpd2 p 600 1000 1 d1 d2 avdd}
    {xnd3 n 300 1000 1 d2 d3 avss}         {xpd3 p 600 1000 1 d2 d3 avdd}
    {xnd4 n 300 1000 1 d3 aw_d avss}       {xpd4 p 600 1000 1 d3 aw_d avdd}
    {xnor1 n 500 130 1 aw off avss}        {xpor1 p 2000 130 1 aw off nor_m}
    {xnor2 n 500 130 1 aw_d avss off}      {xpor2 p 2000 130 1 aw_d nor_m avdd}
}
set driver(2) {
    {xnl0 n 2000 130 1 low_gain lg_b avss} {xpl0 p 4000 130 1 low_gain lg_b avdd}
    {xnl1 n 2000 130 1 lg_b lg avss}       {xpl1 p 4000 130 1 lg_b lg avdd}
    {xnh1 n 1000 130 1 off off_b avss}     {xph1 p 2000 130 1 off off_b avdd}
    {xnt n 1000 130 1 avdd off_t off}      {xpt p 2000 130 1 avss off_t off}
    {xnp1 n 2000 130 1 off_t pwr avss}     {xpp1 p 4000 130 1 off_t pwr avdd}
    {xnp2 n 4000 130 1 off_b pwr_b avss}   {xpp2 p 4000 130 2 off_b pwr_b avdd}
    {xnan1 n 1000 130 1 aw byp nand_m}     {xpan1 p 1000 130 1 aw byp avdd}
    {xnan2 n 1000 130 1 aw_d nand_m avss}  {xpan2 p 1000 130 1 aw_d avdd byp}
    {xnb1 n 500 130 1 byp byp_b avss}      {xpb1 p 1000 130 1 byp byp_b avdd}
}

# INPUT CLAMP AND RANGE SWITCHES
# The recovery NMOS and the low range path xms3 sit with the bypass switches,
# whose nets they share. The clamp, the cancellation switch and both MIM
# capacitors fill a column left of the core inside the same rings: the clamp
# PMOS and the cancellation switch level with A1's PMOS row, the gate capacitor
# over the NMOS half and the cancellation capacitor over the clamp. The range
# switch sits in A1's NMOS row under the in spine.
lappend stage(n1) {xmcr n 3000 130 2 n2 out in}
set clamp_row {
    {xmcan p 2500 130 4 lg avdd canb}
    {xmcd p 2000 130 1 clg clg avdd}
    {xmcl p 5000 130 20 clg avss in}
}
set range_switch {xmrs n 3000 300 4 lg fb2 in}
set rf2_width 1000
set rf2_length 13000
set column_span 27600  ;# column width: the gate capacitor's 26.2 um plate and the ring
set clamp_track 1200   ;# in and avss at the clamp: 2.4 mA against its 2 mA peak
set cancel_track 1600  ;# canb and avdd at the cancellation switch: 3.2 mA for the plate's edge current of a few mA

# The clamp's in and avss strips alternate, so they are drawn without the
# Metal2 strap over the diffusion to spare the coupling on in. Each strip
# carries at most 0.2 mA on its Metal1 at the clamp's 2 mA. The same goes for
# xms3 (in beside n2), the range switch (in beside fb2) and the gate switches
# and pull-offs of A3's loads (gn3 and gp3 beside out), whose currents are
# smaller still.
set bare {xmcl xms3 xmrs xmn3g xmn3gp xmp3g xmp3gp xmn3o xmp3o}

# xms3 and xmcr drop in onto a short track by the row, so their in strips do
# not run beside n2 and out down to in's own track, and a Metal4 link joins
# the two tracks. The range switch drops in onto a short track of its own
# under the in spine.
set diverted [dict create {xms3 in} s1sd {xmcr in} s1sd {xmrs in} rsd]

# column spines under the capacitors, the clamp at the right end by the in
# spine, and canb beside the cancellation capacitor's plate
set cancel_w 14000
set cancel_x [expr {-600 - $cancel_w - 1200}]
set column_x(clg) [expr {-$column_span + 1400}]
set column_x(avdd) [expr {-$column_span + 2400}]
set column_x(avss) [expr {-$column_span + 4000}]
set column_x(lg) [expr {-$column_span + 7600}]
set column_x(canb) [expr {$cancel_x - 1200}]
array set column_width [list clg 500 avdd 1000 avss $clamp_track lg 300 canb $cancel_track]

# The range switch has its second in strip under the in spine, so in gains
# only a short track. Rf2 lies left of Rf in line with Rf's input leg, its fb2
# head 1.5 um left of the switch to keep the fb2 spine away from in, and its
# fb end returns to Rf's output head on Metal2 along the free output line.
set spine_x(in) 2400
set rf_x 1200
set rf_leg 38500       ;# each of Rf's two legs
set rf_ends 860        ;# both heads of an rppd leg, beyond its length
set rf_head 190        ;# centre of a head's Metal2 from the leg's end
lassign $range_switch - - - range_l range_nf
set range_x [expr {$spine_x(in) - [pitch $range_l]}]
set spine_x(fb2) [expr {$range_x - $range_nf * [pitch $range_l] / 2 - 1500}]
set rf2_x [expr {$spine_x(fb2) + $rf_head - $rf2_length - $rf_ends}]

# FLOORPLAN IN X
# Left of the rows: the clamp column, then the in and supply spines.
set spine_x(avss) {3500}
set spine_x(avdd) {5000}

set cc_width 0
foreach row {n3 n2 n1 p1 p2 p3} {
    set placed [pack $cc($row) 0]
    set cc_width [expr {max($cc_width, [packed_right $placed])}]
}
set cc_centre [expr {6500 + $cc_width / 2}]
set cc_centre [expr {$cc_centre - $cc_centre % 10}]
set stage_left [expr {$cc_centre + $cc_width / 2 + 1400}]
set stage_right 0
foreach row {n3 n2 n1 p1 p2 p3} {
    set placed [pack $cc($row) 0]
    set shift [expr {$cc_centre - [packed_right $placed] / 2}]
    set shift [expr {$shift - $shift % 5}]
    set row_items($row) [pack $cc($row) $shift]
    set tail [pack $stage($row) $stage_left]
    lappend row_items($row) {*}$tail
    set stage_right [expr {max($stage_right, [packed_right $tail])}]
}

# A3's NMOS load, pull-off and gate switch around the gn3 spine, right of the
# supply spines. The load's gate riser lies left of the spine and the switch's
# right of it, so gn3 and lg_b share a gate slot.
set spine_x(gn3) [expr {$stage_left + 11000}]
set tail [pack $a3_load [expr {$spine_x(gn3) - 2100}]]
lappend row_items(n2) {*}$tail
set stage_right [expr {max($stage_right, [packed_right $tail])}]

# driver columns, one NMOS and one PMOS each
set driver_left [expr {$stage_right + 1600}]
set driver_right 0
foreach {half nrow prow} {1 n1 p1 2 n2 p2} {
    set x $driver_left
    foreach {nmos pmos} $driver($half) {
        set width [expr {max([diffusion_width $nmos], [diffusion_width $pmos])}]
        set xc [expr {$x + $width / 2}]
        set xc [expr {$xc - $xc % 10}]
        lappend row_items($nrow) [list $nmos $xc]
        lappend row_items($prow) [list $pmos $xc]
        set column([lindex $nmos 0]) $xc
        set x [expr {$xc + $width / 2 + $gap + 200}]
    }
    set driver_right [expr {max($driver_right, $x)}]
    set half_right($half) $x
}
lappend row_items(n1) [list $range_switch $range_x]

# Returns the left and right diffusion edges of a placed device.
proc device_edges {row name} {
    global row_items
    foreach pair $row_items($row) {
        lassign $pair item xc
        if {[lindex $item 0] eq $name} {
            set half [expr {[diffusion_width $item] / 2}]
            return [list [expr {$xc - $half}] [expr {$xc + $half}]]
        }
    }
    error "row $row holds no $name"
}

# in link between xms3 and xmcr, clear of the strips on either side
set column_x(in) [expr {([lindex [device_edges n1 xms3] 1] + [lindex [device_edges n1 xmcr] 0]) / 2}]
set column_x(in) [expr {$column_x(in) - $column_x(in) % 10}]
set column_width(in) 300
lappend spine_x(avss) [expr {$driver_right + 800}]
lappend spine_x(avdd) [expr {$driver_right + 2300}]
set ring_right [expr {$driver_right + 3500}]

# spines over the common-centroid rows and the later stages
set spine_x(vss1) [expr {$cc_centre - 4400}]
set spine_x(vdd1) [expr {$cc_centre - 2000}]
set spine_x(ref) $cc_centre
set spine_x(vssr) [expr {$cc_centre + 2000}]
set spine_x(vddr) [expr {$cc_centre + 3300}]
set spine_x(n1) [expr {$stage_left - 1100}]
set spine_x(n2) [expr {$stage_left + 800}]
set spine_x(out) [expr {$stage_left + 2100}]

# gp3 runs midway between out and vss2 from the inner NMOS row up to p1.
set spine_x(gp3) [expr {$stage_left + 3530}]
set spine_x(vss2) [expr {$stage_left + 5300}]
set spine_x(vdd2) [expr {$stage_left + 7300}]
set spine_x(vss3) [expr {$stage_left + 9000}]
set spine_x(vdd3) [expr {$stage_left + 10100}]

# driver spines: the first half's over its columns, the second half's between them
foreach {net device} {
    awake xni0 lg_b xni0r aw_b xni1 aw xnd1 d1 xnd2 d2 xnd3 d3 xnd4 aw_d xnor1 off xnor2
} {
    set spine_x($net) $column($device)
}
proc between {left right share} {
    global column
    set x [expr {round($column($left) + ($column($right) - $column($left)) * $share)}]
    return [expr {$x - $x % 10}]
}
set spine_x(low_gain) [between xni0 xni0r 0.5]
set spine_x(off_b) [between xni0r xni1 0.5]
set spine_x(off_t) [between xni1 xnd1 0.5]
set spine_x(pwr) [between xnd1 xnd2 0.33]
set spine_x(pwr_b) [between xnd1 xnd2 0.67]
set spine_x(byp) [between xnd2 xnd3 0.6]
set spine_x(byp_b) [between xnd4 xnor1 0.4]

# lg leaves the driver to the left, for xms3 and the column's switches
set spine_x(lg) [expr {$column(xni0) - 700}]

# TRACK SLOTS, FROM THE ROW OUTWARD
# lg_b takes a slot of its own in n1g, as it runs from xmp3g past awake, and
# leaves awake's slot in p1g for the same reason.
set slots(n3sd) {{vss1 vss2} {vssr vss3} {vdd1} {vdd2} {avss}}
set slots(n3g) {{pwr} {avdd} {pwr_b} {avss}}
set slots(n2sd) {{n1 n2 off_b pwr byp byp_b lg gn3} {vss1 vss2 off_t pwr_b nand_m lg_b} {ref out off} {vssr vss3} {avss}}
set slots(n2g) {{n1 n2 aw lg_b gn3} {ref out off_t aw_d low_gain} {off_b byp lg} {off} {avss} {avdd}}
set slots(n1sd) {{gp3} {n1 aw_b d2 off fb2} {vss1 vss2 aw d3 nand_i} {ref n2 d1 aw_d} {vssr out} {in} {vss3} {avss}}
set slots(n1g) {{in n1 awake d1 d3} {ref n2 aw_b d2 aw_d} {byp} {aw lg} {lg_b} {avss}}
set slots(p1g) {{in awake d1 d3 gp3} {ref n2 aw_b d2 aw_d lg_b} {byp_b} {aw lg} {avdd}}
set slots(p1sd) {{n1 aw_b d2 off gn3 gp3} {vdd1 aw d3 nor_m} {ref n2 d1 aw_d} {vddr out} {in} {vdd3} {avdd}}
set slots(p2g) {{n1 aw lg_b} {ref off_t aw_d low_gain n2} {off_b byp} {off} {avdd} {avss}}
set slots(p2sd) {{n1 n2 off_b pwr byp byp_b lg} {vdd1 vdd2 off_t pwr_b lg_b} {ref off} {vddr} {avdd}}
set slots(p3g) {{pwr_b} {avss} {pwr} {avdd}}
set slots(p3sd) {{vdd1 vdd2} {vddr vdd3} {vss1} {vss2} {avdd}}

# Track widths per channel. Gate channels carry no supply current.
foreach name [array names slots] {
    set widths($name) {}
    if {![string match *sd $name]} {
        continue
    }
    foreach net [concat {*}$slots($name)] {
        if {[info exists rail_width($net)]} {
            dict set widths($name) $net [expr {[sleep_pull $name $net] ? $sleep_pull : $rail_width($net)}]
        }
    }
}
dict set widths(n3sd) avss $wide
dict set widths(p3sd) avdd $wide

# clamp column
set slots(csd) {{clg in} {avss} {avdd} {canb}}
set slots(cg) {{clg} {lg}}
set widths(csd) [dict create in $clamp_track avss $clamp_track avdd $cancel_track canb $cancel_track]

# FLOORPLAN IN Y
# NMOS rows sit below the middle with their channels, PMOS rows above it in
# one n-well. The outermost tracks are the wide supplies over the tap rings.
proc widest {row} {
    global row_items
    set widest 0
    foreach pair $row_items($row) {
        set widest [expr {max($widest, [lindex $pair 0 2])}]
    }
    return $widest
}

set tap_bars {}
set y 0
foreach row {n3 n2 n1} {
    set sd_height [channel_height $slots(${row}sd) $widths(${row}sd)]
    set near($row) [expr {$y + $sd_height}]
    set base($row) [expr {$near($row) + 550}]
    set gate_near($row) [expr {$base($row) + [widest $row] + 950}]
    set y [expr {$gate_near($row) + [channel_height $slots(${row}g) {}] + 400}]

    # With the wide supply tracks each half is over 40 um tall, so a tap bar
    # across its middle keeps every device within the 20 um of rules LU.a and LU.b.
    if {$row eq "n2"} {
        lappend tap_bars psd psc $y
        set y [expr {$y + $ring + 400}]
    }
}
set n_ring_top [expr {$y + $ring}]

# Rf lies in the middle in two legs, its input end beside A1's gates
set rf_bottom [expr {$n_ring_top + 700}]
set rf_top [expr {$rf_bottom + 2000}]
set nwell_bottom [expr {$rf_top + 2200}]
set p_ring_bottom [expr {$nwell_bottom + 400}]
set y [expr {$p_ring_bottom + $ring + 500}]
foreach row {p1 p2 p3} {
    set gate_near($row) [expr {$y + [channel_height $slots(${row}g) {}]}]
    set base($row) [expr {$gate_near($row) + 950 + [widest $row]}]
    set near($row) [expr {$base($row) + 550}]
    set y [expr {$near($row) + [channel_height $slots(${row}sd) $widths(${row}sd)] + 400}]
    if {$row eq "p1"} {
        lappend tap_bars nsd nsc $y
        set y [expr {$y + $ring + 400}]
    }
}
set top [expr {$y - 400}]
puts "tia_core: [um [expr {$ring_right + $column_span + 400}]] x [um [expr {$top + 400}]] um"

# DEVICES AND TRACKS
set tracks [dict create]
set ends [dict create]
set drawn [dict create]
set via2_cuts [dict create]
set local [dict create]
set joins [dict create {n1g lg} $column_x(lg) {n1sd in} $column_x(in)]
foreach net [array names spine_x] {
    dict set ends $net $spine_x($net)
}
foreach row {n3 n2 n1 p1 p2 p3} {
    draw_row $row $row_items($row) $base($row)
}
foreach row {n3 n2 n1} {
    draw_channel ${row}sd $near($row) -1 $slots(${row}sd) $widths(${row}sd)
    draw_channel ${row}g $gate_near($row) 1 $slots(${row}g) {}
}
foreach row {p1 p2 p3} {
    draw_channel ${row}sd $near($row) 1 $slots(${row}sd) $widths(${row}sd)
    draw_channel ${row}g $gate_near($row) -1 $slots(${row}g) {}
}

# clamp column, its tracks on the column spines but in on the in spine
set own [dict create]
foreach net {clg avdd avss lg canb} {
    dict set own $net $column_x($net)
}
set clamp_width [packed_right [pack $clamp_row 0]]
draw_row c [pack $clamp_row [expr {-$clamp_width - 1500}]] $base(p1)
draw_channel csd [expr {$base(p1) + 550}] 1 $slots(csd) $widths(csd) $own
draw_channel cg [expr {$base(p1) - 5000 - 950}] -1 $slots(cg) {} $own
set clamp_in [lindex [dict get $tracks in] end 0]

# in of xms3 and xmcr, on the track of its link, and in of the range switch
draw_channel s1sd $near(n1) -1 {{in}} {} [dict create in $column_x(in)]
draw_channel rsd $near(n1) -1 {{in}} {}

# STRIP SHARES
# The header or footer carries a virtual rail's whole current, and so do the
# stage devices on it together, split by width as all sit at the same trip
# point when quiet. A strip carries its share of that on both of its sides.
set rail_total [dict create]
dict for {name list} $stubs {
    set role [expr {[string index $name 1] eq "3" ? "switch" : "stage"}]
    foreach stub $list {
        lassign $stub net x y stub width rail
        if {$net eq $rail && ![sleep_pull $name $rail]} {
            dict incr rail_total "$rail $role" $width
        }
    }
}
set strips [dict create]
dict for {name list} $stubs {
    set role [expr {[string index $name 1] eq "3" ? "switch" : "stage"}]
    foreach stub $list {
        lassign $stub net x y stub width rail
        if {$rail ne "" && ![sleep_pull $name $rail]} {
            set share [format %.4f [expr {double($width) / [dict get $rail_total "$rail $role"]}]]
            dict set strips [list $rail $share [um $stub] [dict get $via2_cuts "$name $x"]] 1
        }
    }
}

# RF AND RF2
# Rf is two legs of 38.5 um in series, 77 um as drawn in the schematic. Its
# input end is the upper leg's left head, between A1's NMOS and PMOS gate
# tracks, and the bend at the far right end is a Metal2 bridge. Rf2 is one
# leg in line with the upper one, fb2 at its right head.
proc resistor {name w l x y} {
    global rf_ends
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w [um $w] l [um $l] bar 0 guard 0
    select cell $name
    clockwise 90
    move to [um $x] [um $y]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {abs($x1 * 1000 - $x) > 1 || abs($x2 * 1000 - $x - $l - $rf_ends) > 1} {
        error "$name landed at $x1 $y1 $x2 $y2"
    }
    select clear
    return [expr {$y + $w / 2}]
}

proc head_pad {x y} {
    rect metal2 [expr {$x - 185}] [expr {$y - 430}] [expr {$x + 185}] [expr {$y + 430}]
}

# a Metal2 head onto a spine: via2, a Metal3 pad and a track entry for via3
proc head_drop {net x y} {
    global tracks
    via via2 $x $y
    rect metal3 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    dict lappend tracks $net [list $y 300]
}

set rf_length [expr {$rf_leg + $rf_ends}]
foreach {name y} [list xrf_fb $rf_bottom xrf_in $rf_top] {
    set head_y($name) [resistor $name 1000 $rf_leg $rf_x $y]
}
set bridge [expr {$rf_x + $rf_length - $rf_head}]
rect metal2 [expr {$bridge - 185}] [expr {$head_y(xrf_fb) - 430}] [expr {$bridge + 185}] [expr {$head_y(xrf_in) + 430}]
set head [expr {$rf_x + $rf_head}]
set rf2_y [expr {$rf_top + 500 - $rf2_width / 2}]
set rf2_head_y [resistor xrf2 $rf2_width $rf2_length $rf2_x $rf2_y]
set rf2_fb [expr {$rf2_x + $rf_head}]

# Rf's input head to the in spine
head_pad $head $head_y(xrf_in)
rect metal2 $head [expr {$head_y(xrf_in) - 150}] [expr {$spine_x(in) + 150}] [expr {$head_y(xrf_in) + 150}]
head_drop in $spine_x(in) $head_y(xrf_in)

# fb2 drops to the range switch, and fb runs down from Rf2 and along to Rf's output head
head_pad $spine_x(fb2) $rf2_head_y
head_drop fb2 $spine_x(fb2) $rf2_head_y
head_pad $rf2_fb $rf2_head_y
head_pad $head $head_y(xrf_fb)
rect metal2 [expr {$rf2_fb - 150}] [expr {$head_y(xrf_fb) - 150}] [expr {$rf2_fb + 150}] $rf2_head_y
rect metal2 [expr {$rf2_fb - 150}] [expr {$head_y(xrf_fb) - 150}] $head [expr {$head_y(xrf_fb) + 150}]

# SPINES
# Metal4 joins a net's tracks in every channel; the supplies are wider.
foreach net [array names spine_x] {
    set half [spine_half $net]
    foreach x $spine_x($net) {
        set low ""
        set high ""
        foreach entry [dict get $tracks $net] {
            lassign $entry centre height carries
            via via3 $x $centre [expr {2 * $half - 100}] [expr {$height - 100}]
            if {$carries ne ""} {
                set key [expr {$carries eq "pull" ? "pull_via3" : "via3"}]
                dict lappend drawn "$net $key" [cuts [expr {2 * $half - 100}] [expr {$height - 100}]]
            }
            set reach_low [expr {$centre - $height / 2}]
            set reach_high [expr {$centre + $height / 2}]
            set low [expr {$low eq "" ? $reach_low : min($low, $reach_low)}]
            set high [expr {$high eq "" ? $reach_high : max($high, $reach_high)}]
        }
        rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
        dict lappend drawn "$net spine" [expr {2 * $half}]
    }
}
set edges [list [list [expr {$column_x(in) - 150}] [expr {$column_x(in) + 150}] in]]
foreach net [array names spine_x] {
    foreach x $spine_x($net) {
        lappend edges [list [expr {$x - [spine_half $net]}] [expr {$x + [spine_half $net]}] $net]
    }
}
set edges [lsort -integer -index 0 $edges]
for {set index 1} {$index < [llength $edges]} {incr index} {
    lassign [lindex $edges $index-1] - previous_right previous_net
    lassign [lindex $edges $index] left - net
    if {$left - $previous_right < 300} {
        error "spines of $previous_net and $net are too close"
    }
}

# TAP RINGS AND N-WELL
# Each ring is a closed loop of tap diffusion and Metal1. The outer side of
# each ring lies under its wide supply track and is strapped to it along its
# whole length.
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    global ring
    foreach side [list \
        [list $x1 $y1 $x2 [expr {$y1 + $ring}]] \
        [list $x1 [expr {$y2 - $ring}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $ring}] $y2] \
        [list [expr {$x2 - $ring}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
        rect metal1 [expr {$a + 50}] [expr {$b + 50}] [expr {$c - 50}] [expr {$d - 50}]
        rect $contact [expr {$a + 150}] [expr {$b + 150}] [expr {$c - 150}] [expr {$d - 150}]
    }
}

proc strap {x1 x2 y} {
    global wide
    rect metal3 $x1 [expr {$y - $wide / 2}] $x2 [expr {$y + $wide / 2}]
    rect metal2 $x1 [expr {$y - 200}] $x2 [expr {$y + 200}]
    via via1 [expr {($x1 + $x2) / 2}] $y [expr {$x2 - $x1 - 100}] 200
    via via2 [expr {($x1 + $x2) / 2}] $y [expr {$x2 - $x1 - 100}] 200
}

set avss_y [lindex [dict get $tracks avss] 0 0]
foreach entry [dict get $tracks avss] {
    set avss_y [expr {min($avss_y, [lindex $entry 0])}]
}
set avdd_y [lindex [dict get $tracks avdd] 0 0]
foreach entry [dict get $tracks avdd] {
    set avdd_y [expr {max($avdd_y, [lindex $entry 0])}]
}
set x0 [expr {-$column_span}]
tap_ring psd psc $x0 [expr {$avss_y - $ring / 2}] $ring_right $n_ring_top
strap [expr {$x0 + 300}] [expr {$ring_right - 300}] $avss_y
rect nwell [expr {$x0 - 400}] $nwell_bottom [expr {$ring_right + 400}] [expr {$avdd_y + $ring / 2 + 400}]
tap_ring nsd nsc $x0 [expr {$nwell_bottom + 400}] $ring_right [expr {$avdd_y + $ring / 2}]
foreach {diffusion contact y} $tap_bars {
    rect $diffusion $x0 $y $ring_right [expr {$y + $ring}]
    rect metal1 [expr {$x0 + 50}] [expr {$y + 50}] [expr {$ring_right - 50}] [expr {$y + $ring - 50}]
    rect $contact [expr {$x0 + 150}] [expr {$y + 150}] [expr {$ring_right - 150}] [expr {$y + $ring - 150}]
}
strap [expr {$x0 + 300}] [expr {$ring_right - 300}] $avdd_y

# MIM CAPACITORS
# Each is placed by its lower left corner. The Metal5 bottom plate drops
# through via4 onto a column spine from a tab beyond the MIM, and the
# TopMetal1 top plate leaves the cell's plate as a strip to a Metal5 island
# with a TopVia1 clear of every MIM.
proc mim {name w x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name w [um $w] l [um $w]
    select cell $name
    lassign [box values] x1 y1
    if {abs($x1 * 1000 - $x) > 1 || abs($y1 * 1000 - $y) > 1} {
        error "$name landed at $x1 $y1, not at [um $x] [um $y]"
    }
    select clear
    return [expr {$w + 1200}]
}

proc island {x y} {
    rect metal5 [expr {$x - 500}] [expr {$y - 500}] [expr {$x + 500}] [expr {$y + 500}]
    via via5 $x $y 620 620
    via via4 $x $y 700 700
}

# gate capacitor, avdd on top and clg below, over the NMOS half
set gate_y [expr {$avss_y + $wide / 2 + 2000}]
set plate [mim xccl 25000 [expr {$x0 + 800}] $gate_y]
set gate_top [expr {$gate_y + $plate}]
set x $column_x(clg)
rect metal5 [expr {$x - 400}] [expr {$gate_top - 600}] [expr {$x + 400}] [expr {$gate_top + 1000}]
via via4 $x [expr {$gate_top + 500}] 400 400
set x $column_x(avdd)
rect metal6 [expr {$x - 900}] [expr {$gate_y - 2200}] [expr {$x + 900}] [expr {$gate_y + 1000}]
island $x [expr {$gate_y - 1300}]
set column_ends(clg) [list [expr {$gate_top + 500}]]
set column_ends(avdd) [list [expr {$gate_y - 1300}]]

# cancellation capacitor, in on top and canb below, over the clamp
set cancel_y [expr {$clamp_in - ($cancel_w + 1200) / 2}]
set plate [mim xccan $cancel_w $cancel_x $cancel_y]
set half [expr {$cancel_track / 2}]
rect metal5 [expr {$column_x(canb) - $half}] [expr {$clamp_in - $half}] [expr {$cancel_x + 600}] [expr {$clamp_in + $half}]
via via4 $column_x(canb) $clamp_in [expr {$cancel_track - 100}] [expr {$cancel_track - 100}]
set column_ends(canb) [list [expr {$clamp_in - $half}] [expr {$clamp_in + $half}]]
set in_island 1200
rect metal6 [expr {$cancel_x + $plate - 2000}] [expr {$clamp_in - 900}] [expr {$in_island + 900}] [expr {$clamp_in + 900}]
island $in_island $clamp_in
rect metal4 [expr {$in_island - 500}] [expr {$clamp_in - 500}] [expr {$in_island + 500}] [expr {$clamp_in + 500}]
via via3 $in_island $clamp_in 700 700

# COLUMN SPINES
# Each joins its net's column tracks, and avss and avdd their outer tracks.
# The in link by xmcr is drawn the same way.
set column_ends(avss) [list $avss_y]
lappend column_ends(avdd) $avdd_y
set column_ends(lg) {}
set column_ends(in) {}
foreach net {clg avdd avss lg canb in} {
    set x $column_x($net)
    set half [expr {$column_width($net) / 2}]
    set ys $column_ends($net)
    foreach entry [dict get $local $net] {
        lassign $entry centre height left right
        if {$left > $x - $half || $right < $x + $half} {
            error "column track of $net misses its spine"
        }
        via via3 $x $centre [expr {2 * $half - 100}] [expr {$height - 100}]
        lappend ys [expr {$centre - $height / 2}] [expr {$centre + $height / 2}]
    }
    if {$net in {avss avdd}} {
        set y [expr {$net eq "avss" ? $avss_y : $avdd_y}]
        via via3 $x $y [expr {2 * $half - 100}] [expr {$wide - 100}]
        lappend ys [expr {$y - $wide / 2}] [expr {$y + $wide / 2}]
    }
    rect metal4 [expr {$x - $half}] [tcl::mathfunc::min {*}$ys] [expr {$x + $half}] [tcl::mathfunc::max {*}$ys]
}

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}
pin avss metal3 300 [expr {$avss_y - 600}] 1300 [expr {$avss_y + 600}]
pin avdd metal3 300 [expr {$avdd_y - 600}] 1300 [expr {$avdd_y + 600}]
pin fb metal2 [expr {$rf2_fb - 150}] [expr {$head_y(xrf_fb) - 150}] [expr {$rf2_fb + 250}] [expr {$head_y(xrf_fb) + 150}]
pin in metal3 -1000 [expr {$clamp_in - 500}] 0 [expr {$clamp_in + 500}]
set y [lindex [dict get $local clg] 0 0]
pin clg metal4 [expr {$column_x(clg) - 250}] [expr {$y - 150}] [expr {$column_x(clg) + 250}] [expr {$y + 150}]
foreach net {out ref awake low_gain} {
    set x [lindex $spine_x($net) 0]
    set y [lindex [dict get $tracks $net] 0 0]
    pin $net metal4 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
}

# OUTPUT
# make gds runs this from the project root, and layout/extblock.py completes
# the raw GDS. tia_core_rails.txt gives, for each supply, its narrowest track
# and spine in um and the fewest cuts of a via3 array, then each kind of strip
# on a virtual rail: its share of the rail's current, its Metal2 stub in um and
# the via2 cuts on its track. Last come the clamp's in and avss tracks, its
# avss spine and the via3 arrays on that spine's path to the outer track.
file mkdir build/layout
set channel [open build/layout/tia_core_rails.txt w]
foreach net [lsort [array names rail_width]] {
    foreach {key pick} {track min outer max spine min via3 min pull min pull_via3 min} {
        if {[dict exists $drawn "$net $key"]} {
            set value [tcl::mathfunc::$pick {*}[dict get $drawn "$net $key"]]
            puts $channel [list $net $key [expr {$key in {track outer pull spine} ? [um $value] : $value}]]
        }
    }
}
foreach strip [lsort [dict keys $strips]] {
    puts $channel [list [lindex $strip 0] strip {*}[lrange $strip 1 end]]
}
set half [expr {$column_width(avss) / 2}]
puts $channel [list clamp track [um $clamp_track]]
puts $channel [list clamp spine [um $column_width(avss)]]
puts $channel [list clamp via3 [expr {min([cuts [expr {2 * $half - 100}] [expr {$clamp_track - 100}]], \
    [cuts [expr {2 * $half - 100}] [expr {$wide - 100}]])}]]
close $channel
set width [expr {$cancel_track - 100}]
puts "tia_core: canb [um $cancel_track] um on Metal3 to Metal5, [cuts $width $width] cuts a Via3 and Via4 array"
gds write build/layout/tia_core_raw.gds
quit -noprompt
