# ==============================================================================================
# wak_active_diode.tcl: drawn active diode from the kit's generators
# ==============================================================================================

# ---- Unit array of the input pair and trim ---------------------------------------------------

# Input pair and trim units interdigitated and symmetric about M2's centre unit; the
# comparator's reference (MR) and sense units (MZ) grouped at the left end, near its other
# devices, to keep Z short.
set slots {D MD MR MR MR MR MR MR MZ MZ MZ MZ MZ MZ MZ M1 M2 M1 T1 M1 M2 M1 T2 M1 M2 M1 T0 M2 R M1 M2 M1 T2 M1 M2 M1 T1 M1 M2 M1 D}

# Terminal nets of each unit role
set role(M1)  {gate REF  source VSS  drain REF}
set role(M2)  {gate REF  source SENSE  drain X}
set role(R)   {gate REF  source SENSE  drain Y}
set role(MZ)  {gate REF  source SENSE  drain Z}
set role(MR)  {gate REF  source VSS  drain ZR}
set role(MD)  {gate REF  source SENSE  drain ZD}
set role(T0)  {gate GA   source VSS  drain REF}
set role(T1)  {gate GB   source VSS  drain REF}
set role(T2)  {gate REF  source SENSE  drain DC}
set role(D)   {gate VSS  source VSS  drain VSS}

# ---- PMOS load array ---------------------------------------------------------------------------

# Loads as w 2 units in a cross quad, the bias diode's units around them; the upper row is
# flipped so that both rows share one gate line.
set loads_lower {ZD ZR ZM PB PB P1 P2 PB PB}
set loads_upper {ZD ZR ZM PB PB P2 P1 PB PB}

set role(PB)  {gate IB  source VDD  drain IB}
set role(P1)  {gate IB  source VDD  drain REF}
set role(P2)  {gate IB  source VDD  drain X}
set role(ZR)  {gate ZR  source VDD  drain ZR}
set role(ZM)  {gate ZR  source VDD  drain Z}
set role(ZD)  {gate ZR  source VDD  drain ZD}


# Instance names: the role's prefix and a letter in slot order
array set prefix {M1 XM1  M2 XM2  R XM2R  MZ XMZ  MR XMR  MD XMD  T0 XU0  T1 XU1  T2 XU2  D XD
                  PB XPB  P1 XP1  P2 XP2  ZR XPZR  ZM XPZ  ZD XPZD}

# ---- Other devices -----------------------------------------------------------------------------

#              name   type  w     l     nf  gate  source  drain
set row_misc {
    {device    XI0P   p     1     0.5   1   T0    VDD     T0B}
    {device    XJ0P   p     1     0.5   1   T0B   VDD     T0P}
    {device    XI1P   p     1     0.5   1   T1    VDD     T1B}
    {device    XJ1P   p     1     0.5   1   T1B   VDD     T1P}
    {device    XI2P   p     1     0.5   1   T2    VDD     T2B}
    {device    XJ2P   p     1     0.5   1   T2B   VDD     T2P}
    {gap       2.0}
    {device    XNZ    n     2     0.5   1   Z     VSS     G}
    {device    XI0N   n     0.5   0.5   1   T0    VSS     T0B}
    {device    XJ0N   n     0.5   0.5   1   T0B   VSS     T0P}
    {device    XI1N   n     0.5   0.5   1   T1    VSS     T1B}
    {device    XJ1N   n     0.5   0.5   1   T1B   VSS     T1P}
    {device    XI2N   n     0.5   0.5   1   T2    VSS     T2B}
    {device    XJ2N   n     0.5   0.5   1   T2B   VSS     T2P}
    {device    XZ0    n     0.5   4     1   T0B   VSS     GA}
    {device    XS0    n     0.5   4     1   T0P   REF     GA}
    {device    XZ1    n     0.5   4     1   T1B   VSS     GB}
    {device    XS1    n     0.5   4     1   T1P   REF     GB}
    {device    XS2    n     1     1     1   T2P   DC      X}
    {device    XNC    n     2     0.5   1   SENSE VSS     G}
    {device    XN3    n     6     1     4   X     VSS     G}
    {device    XNR    n     2.25  0.75  1   G     D       WR}
    {device    XNW    n     2     4     4   WC    WR      WB}
    {device    XNBT   n     2     4     2   WC    NB      WC}
    {device    XNBB   n     2     4     2   WC    VSS     NB}
    {device    XND    n     1     0.5   1   ZD    KB      KD}
    {device    XNK    n     1     0.5   1   WB    KD      X}
    {device    XNG    n     1     0.5   1   WB    GK      G}
    {device    XNH    n     1     0.5   1   ZD    VSS     GK}
    {device    XSCA   n     1     0.5   1   T2B   X       CB}
    {device    XSCB   n     1     0.5   1   T1P   X       CB}
    {gap       2.0}
    {device    XP4    p     8     2     6   Y     UP      G}
    {device    XPD    p     1     2     1   Y     UP      Y}
    {device    XPW    p     4     4     4   IB    VDD     WB}
    {device    XPC    p     4     4     1   IB    VDD     WC}
    {device    XPK    p     4     1.6   4   IB    VDD     KB}
    {device    XPL    p     8     0.5   4   IB    VDD     UP}
    {device    XPN    p     0.5   8     1   NR    VDD     NR}
    {device    XPH    p     4     1     1   NR    IB      H}
    {gap       2.0}
    {device    XNN    n     0.5   4     1   VSS   SENSE   NR}
    {device    XNHD   n     4     2     1   REF   VSS     H}
    {device    XNHC   n     4     0.5   1   H     VSS     G}
}

#              name   type  w     l     nf  gate  source  drain
set switch    {XMN    n     5     0.5   9   G     VSS     D}

#              name   w     l     top   bottom
set capacitor {XCCA   10.5  10.5  G     X}
set cap_coded {XCCB   15.25 15.25 G     CB}

#              name   l     segments  outer  inner
set resistor  {XRS    13.5  7         SNS    SENSE}

# ---- Routing channels --------------------------------------------------------------------------

# Each row sends its sources and drains to the channel on one side and its gates to the
# channel on the other; a net has one metal 2 track a channel, and metal 3 trunks join them.
set channel(sd_array)    {VSS SENSE REF X Y Z ZR ZD DC D}
set channel(g_array)     {VSS REF GA GB G}
set channel(sd_misc)     {VDD VSS T0B T0P T1B T1P T2B T2P GA GB WC NB REF X DC G Y D WB WR GK KB KD CB UP SENSE NR IB H}
set channel(g_misc)      {REF T0 T1 T2 T0B T1B T2B T0P T1P WC T2P SENSE X Y Z G WB IB ZD VSS NR H}
set channel(sd_lower)    {VDD IB REF X Z ZR ZD}
set channel(g_loads)     {IB ZR}
set channel(sd_upper)    {VDD IB REF X Z ZR ZD}

set left_trunks          {VSS VDD REF SENSE Y Z ZR DC GA GB IB T0B T0P T1B T1P T2B T2P WC D WB ZD NR H}

# ---- Drawing rules -----------------------------------------------------------------------------

# Generators, each device in its own guard ring. The NMOS ring is set 0.02 um further out
# than the generator's 0.38 um so that abutted rings keep neighbouring units' high-voltage
# n-tip implants 0.7 um apart (hvntm.2).
set generator(n)   sky130::sky130_fd_pr__nfet_g5v0d10v5
set generator(p)   sky130::sky130_fd_pr__pfet_g5v0d10v5
set options(n)     {guard 1 botc 0 diff_tap_space 0.4}
set options(p)     {guard 1 botc 0}
set tie(n)         VSS
set tie(p)         VDD

# Generated geometry
set well_margin(n) 0.325    ;# well beyond the ring's centre line
set well_margin(p) 0.475
set pad_offset(n)  0.12     ;# gate pad centre beyond the diffusion
set pad_offset(p)  0.14
set finger_extra   0.29     ;# finger pitch over L
set res_head       1.0      ;# resistor contact centre beyond half the body
set res_pitch      0.83     ;# resistor segment pitch

# Routing geometry
set track_pitch    0.8
set track_width    0.4
set strap_width    0.26
set trunk_pitch    0.8
set trunk_width    0.4
set row_clearance  0.6
set ring_gap       0.6

# ---- Drawing procedures ------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Tracks of a channel from y upwards; returns the channel's top.
proc channel {name y} {
    global channel track track_pitch
    set index 0
    foreach net $channel($name) {
        set track($name,$net) [expr {$y + ($index + 0.5) * $track_pitch}]
        incr index
    }
    return [expr {$y + $index * $track_pitch}]
}

# One terminal to strap: from (x, y) to its track, beginning back from y.
proc terminal {x y back net channel_name} {
    global terminals
    lappend terminals [list $x $y $back $net $channel_name]
}

# Place one generated device with its guard ring's lower left at (x, base); a flipped device
# turns its gate towards the channel below. Returns the ring's width.
proc place {name type w l nf x base flip nets sd_channel gate_channel} {
    global generator options well_margin pad_offset finger_extra tie row_top
    box [grid $x] [grid $base] [grid $x] [grid $base]
    magic::gencell $generator($type) $name w $w l $l nf $nf {*}$options($type)
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set half_x [expr {($x1 - $x0) / 2.0 - $well_margin($type)}]
    set half_y [expr {($y1 - $y0) / 2.0 - $well_margin($type)}]
    set cx [expr {$x + $half_x}]
    set cy [expr {$base + $half_y}]
    set row_top [expr {max($row_top, $base + 2 * $half_y)}]
    set up 1
    if {$flip} {
        upsidedown
        set up -1
    }
    select clear

    # Sources and drains alternate from the left
    set pitch [expr {$l + $finger_extra}]
    for {set k 0} {$k <= $nf} {incr k} {
        set terminal [expr {$k % 2 ? "drain" : "source"}]
        if {[dict exists $nets $terminal]} {
            set xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            terminal $xs $cy 0 [dict get $nets $terminal] $sd_channel
        }
    }

    # Gate pads joined by a bar
    set pad_y [expr {$cy + $up * ($w / 2.0 + $pad_offset($type))}]
    if {$nf > 1} {
        set reach [expr {($nf * $pitch - $finger_extra - 0.04) / 2.0}]
        rect metal1 [expr {$cx - $reach}] [expr {$pad_y - 0.115}] \
                    [expr {$cx + $reach}] [expr {$pad_y + 0.115}]
    }
    if {[dict exists $nets gate]} {
        terminal $cx $pad_y 0 [dict get $nets gate] $gate_channel
    }

    # Guard ring tie at the corner on the source side
    set ring_x [expr {$cx - $half_x}]
    set ring_y [expr {$cy - $up * $half_y}]
    square locali $ring_x $ring_y 0.33
    square mcon   $ring_x $ring_y 0.17
    terminal $ring_x $ring_y 0.16 $tie($type) $sd_channel
    return [expr {2 * $half_x}]
}

# A row of like units from a slot list; returns the row's right edge.
proc unit_row {slot_list type w l x base flip sd_channel gate_channel} {
    global role prefix used
    foreach slot $slot_list {
        set name $prefix($slot)[format %c [expr {96 + [incr used($slot)]}]]
        set width [place $name $type $w $l 1 $x $base $flip $role($slot) $sd_channel $gate_channel]
        set x [expr {$x + $width}]
    }
    return $x
}

# Strap every terminal on metal 1 to its track, with a via.
proc strap_terminals {} {
    global terminals track landing strap_width
    foreach item $terminals {
        lassign $item x y back net channel_name
        if {![info exists track($channel_name,$net)]} {
            error "net $net has no track in channel $channel_name"
        }
        set ty $track($channel_name,$net)
        set toward [expr {$ty < $y ? -1 : 1}]
        set half [expr {$strap_width / 2.0}]
        rect metal1 [expr {$x - $half}] [expr {$y - $toward * $back}] \
                    [expr {$x + $half}] [expr {$ty + $toward * 0.2}]
        square via1 $x $ty 0.26
        lappend landing($channel_name,$net) $x
    }
}

# A metal 3 trunk at x through every track of the net that has a landing.
proc trunk {net x {extra {}}} {
    global track landing trunk_width trunked
    set trunked($net) 1
    set ys $extra
    foreach key [array names landing *,$net] {
        set ty $track($key)
        square via2 $x $ty 0.28
        lappend landing($key) $x
        lappend ys $ty
    }
    set half [expr {$trunk_width / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
                [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

# Metal 2 tracks over their landings
proc draw_tracks {} {
    global track landing track_width
    foreach key [array names landing] {
        set ty $track($key)
        set xs $landing($key)
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {$ty - $track_width / 2.0}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.35}] [expr {$ty + $track_width / 2.0}]
    }
}

# Left end of a track, clear of its via
proc track_end {channel_name net} {
    global landing
    return [expr {[tcl::mathfunc::min {*}$landing($channel_name,$net)] - 0.2}]
}

proc pin {net layer x y {port 1}} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $net c $layer
    if {$port} {
        port make
    }
}

# ---- Build -----------------------------------------------------------------------------------

units microns
drc off
load wak_active_diode
box 0 0 0 0
set terminals {}

# Unit array row over its two channels
set y [channel sd_array 0]
set array_base [expr {$y + $row_clearance}]
set row_top 0
set array_right [unit_row $slots n 4 2 0 $array_base 0 sd_array g_array]
set y [expr {$row_top + $row_clearance}]
set y [channel g_array $y]

# Switch, apart at the right in its own guard ring
set trunk_g [expr {$array_right + 3.0}]
set trunk_x [expr {$trunk_g + $trunk_pitch}]
set switch_x [expr {$trunk_x + 12.0}]
lassign $switch name type w l nf gate source drain
place $name $type $w $l $nf $switch_x $array_base 0 \
      [dict create gate $gate source $source drain $drain] sd_array g_array

# Row of the other op-amp and trim devices
set y [channel sd_misc $y]
set misc_base [expr {$y + $row_clearance}]
set x 0
set row_top 0
foreach item $row_misc {
    if {[lindex $item 0] eq "gap"} {
        set x [expr {$x + [lindex $item 1]}]
        continue
    }
    lassign $item kind name type w l nf gate source drain
    set width [place $name $type $w $l $nf $x $misc_base 0 \
               [dict create gate $gate source $source drain $drain] sd_misc g_misc]
    set x [expr {$x + $width + $ring_gap}]
}

# Sense resistor at the row's right end, turned so that its segments run along the row
lassign $resistor name l segments outer inner
set res_x [expr {$x + 2.0}]
box [grid $res_x] [grid $misc_base] [grid $res_x] [grid $misc_base]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $segments guard 1
select cell $name
clockwise 90
lassign [box values] res_x0 res_y0 res_x1 res_y1
select clear
set res_cx [expr {($res_x0 + $res_x1) / 2.0}]
set res_cy [expr {($res_y0 + $res_y1) / 2.0}]
set head(left)  [expr {$res_cx - $l / 2.0 - $res_head}]
set head(right) [expr {$res_cx + $l / 2.0 + $res_head}]
for {set k 0} {$k < $segments} {incr k} {
    set segment_y($k) [expr {$res_cy + ($k - ($segments - 1) / 2.0) * $res_pitch}]
}

# Segments in series, joined at alternate ends: the outer end is the lowest segment's right
# end, the inner end the highest segment's left end (an odd count of segments)
for {set k 1} {$k < $segments} {incr k} {
    set hx $head([expr {$k % 2 ? "left" : "right"}])
    rect metal1 [expr {$hx - 0.5}] [expr {$segment_y([expr {$k - 1}]) - 0.125}] \
                [expr {$hx + 0.5}] [expr {$segment_y($k) + 0.125}]
}
terminal $head(left) $segment_y([expr {$segments - 1}]) 0 $inner g_misc
set outer_end [list $head(right) $segment_y(0)]
rect metal1 [expr {$head(right) - 0.3}] [expr {$segment_y(0) - 0.13}] \
            [expr {$head(right) + 0.3}] [expr {$segment_y(0) + 0.13}]
square via1 {*}$outer_end 0.26
rect metal2 [expr {$head(right) - 0.35}] [expr {$segment_y(0) - 0.2}] \
            [expr {$head(right) + 0.35}] [expr {$segment_y(0) + 0.2}]

# Guard ring tie at the lower left corner
square locali $res_x $misc_base 0.33
square mcon   $res_x $misc_base 0.17
terminal $res_x $misc_base 0.16 VSS sd_misc

set y [expr {$row_top + $row_clearance}]
set y [channel g_misc $y]

# PMOS load rows around their shared gate channel
set y [channel sd_lower $y]
set lower_base [expr {$y + $row_clearance}]
set row_top 0
set loads_right [unit_row $loads_lower p 2 16 0 $lower_base 0 sd_lower g_loads]
set y [expr {$row_top + $row_clearance}]
set y [channel g_loads $y]
set upper_base [expr {$y + $row_clearance}]
set row_top 0
unit_row $loads_upper p 2 16 0 $upper_base 1 sd_upper g_loads

# One well under both load rows: two wells would need 2 um between them
rect nwell [expr {-$well_margin(p)}] [expr {$lower_base - $well_margin(p)}] \
           [expr {$loads_right + $well_margin(p)}] [expr {$row_top + $well_margin(p)}]
set y [expr {$row_top + $row_clearance}]
set y [channel sd_upper $y]

strap_terminals

# Miller capacitors above the switch, side by side: the fixed one's bottom plate (metal 3) to the
# X trunk, the coded one's to a CB trunk at its right; both top plates (metal 4) to the G trunk
lassign $capacitor name w l top bottom
set cap_x [expr {$trunk_x + 2.0}]
set cap_y [expr {$track(g_array,G) + 3.0}]
box [grid $cap_x] [grid $cap_y] [grid $cap_x] [grid $cap_y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
select cell $name
lassign [box values] cap_x0 cap_y0 cap_x1 cap_y1
select clear
set x_tap_y [expr {$cap_y0 + 2.0}]
set g_tap_y [expr {$cap_y1 - 4.0}]
rect metal3 $trunk_x [expr {$x_tap_y - 0.5}] [expr {$cap_x0 + 1.0}] [expr {$x_tap_y + 0.5}]
rect metal4 [expr {$trunk_g - 0.3}] [expr {$g_tap_y - 0.5}] [expr {$cap_x0 + 3.0}] [expr {$g_tap_y + 0.5}]
square via3 $trunk_g $g_tap_y 0.32

lassign $cap_coded name w l top coded
set capb_x [expr {$cap_x1 + 3.0}]
box [grid $capb_x] [grid $cap_y] [grid $capb_x] [grid $cap_y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
select cell $name
lassign [box values] capb_x0 capb_y0 capb_x1 capb_y1
select clear
set trunk_cb [expr {$capb_x1 + 1.5}]
set cb_tap_y [expr {$capb_y0 + 2.0}]
rect metal3 [expr {$capb_x1 - 1.0}] [expr {$cb_tap_y - 0.5}] $trunk_cb [expr {$cb_tap_y + 0.5}]
# the coded one's top plate joined above the fixed one, clear of its bottom-plate contacts
set gb_tap_y [expr {$capb_y1 - 1.0}]
rect metal4 [expr {$trunk_g - 0.3}] [expr {$gb_tap_y - 0.5}] [expr {$capb_x0 + 3.0}] [expr {$gb_tap_y + 0.5}]
square via3 $trunk_g $gb_tap_y 0.32

# Trunks
set x -1.0
foreach net $left_trunks {
    trunk $net $x
    set x [expr {$x - $trunk_pitch}]
}
trunk $top    $trunk_g [list $g_tap_y $gb_tap_y]
trunk $bottom $trunk_x $x_tap_y
trunk $coded  $trunk_cb $cb_tap_y

# A net on two channels needs a trunk
foreach key [array names landing] {
    lassign [split $key ,] channel_name net
    lappend channels_of($net) $channel_name
}
foreach net [array names channels_of] {
    if {[llength $channels_of($net)] > 1 && ![info exists trunked($net)]} {
        error "net $net is on channels $channels_of($net) with no trunk"
    }
}

draw_tracks

# Ports and probed nets, at the left end of a track; SNS at the resistor's outer end
foreach {channel_name net port} {
    sd_array  VSS    1
    sd_array  D      1
    sd_misc   VDD    1
    g_loads   IB     1
    g_misc    T0     1
    g_misc    T1     1
    g_misc    T2     1
    sd_misc   G      0
    sd_array  REF    0
    sd_array  X      0
    sd_array  SENSE  0
} {
    pin $net metal2 [track_end $channel_name $net] $track($channel_name,$net) $port
}
pin $outer metal2 {*}$outer_end

select top cell
puts "wak_active_diode: [box values]"
gds write build/layout/wak_active_diode.gds
quit -noprompt
