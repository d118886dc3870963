# ============================================================================
# column.tcl - drawn column slice of the Westor array
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

# bitcell
set cell_pd_w     0.84
set cell_pg_w     0.42
set cell_pu_w     0.42
set cell_l        0.15

# precharge and equalizer
set pch_w         0.5
set pch_eq_w      0.42
set pch_l         0.15

# write driver, both devices of each stack
set wd_w          2.0
set wd_l          0.15

# sense amplifier, MN1 and MN2 as two fingers each
set sa_iso_w      0.6
set sa_iso_l      0.15
set sa_p_w        0.6
set sa_p_l        0.35
set sa_n_w        1.4
set sa_n_l        0.3
set sa_tail_w     0.84
set sa_tail_l     0.15

# output latch and Q buffer
set ol_inv_n_w    0.42
set ol_inv_p_w    0.42
set ol_inv_l      0.15
set ol_foot_w     0.42
set ol_foot_l     0.15
set ol_in_w       0.84
set ol_in_l       0.15
set ol_qrst_w     0.42
set ol_qrst_l     0.15
set ol_keep_n_w   0.42
set ol_keep_p_w   0.42
set ol_keep_l     0.15
set ol_buf_n_w    0.42
set ol_buf_p_w    0.84
set ol_buf_l      0.15

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

set cell_w  5.10
set cell_h  1.70
set rows    16

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# Rectangle in um, under the current mirror and offset
set ::flip 0
set ::oy   0.0
proc R {layer x1 y1 x2 y2} {
    if {$::flip} {
        set t [expr {$::oy + $::cell_h - $y2}]
        set y2 [expr {$::oy + $::cell_h - $y1}]
        set y1 $t
    } else {
        set y1 [expr {$::oy + $y1}]
        set y2 [expr {$::oy + $y2}]
    }
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Mirror about the column centre line
proc RX {layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    R $layer [expr {$::cell_w - $x2}] $y1 [expr {$::cell_w - $x1}] $y2
}

proc pin {name layer x y {dx 0.0}} {
    set x [expr {$x + $dx}]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# Contact stacks centred on (x, y)
proc licon {type x y} { R $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }
proc mcon {x y} {
    R mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R m1   [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
proc via2 {x y} {
    R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    R m2   [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    R m3   [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
proc via1 {x y} {
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    R m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    R m2   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------

# Drawn in a row frame from y = 0 (VSS and VDD contacts) to y = cell_h
# (bitline contacts). Both halves mirror about the centre line except the
# cross-couple, where qb reaches the left gate in li and q reaches the right
# gate through a met1 bridge above the qb strap.
proc bitcell {} {
    global cell_w cell_h cell_pd_w cell_pg_w cell_pu_w cell_l
    set yg1 0.14
    set yg2 [expr {$yg1 + $cell_l}]
    set yq  0.565
    set ywl 1.30
    set nx1 0.20
    set nx2 [expr {$nx1 + $cell_pd_w}]
    set ax1 [expr {$nx2 - $cell_pg_w}]
    set ac  [expr {($ax1 + $nx2) / 2.0}]
    set px1 1.56
    set px2 [expr {$px1 + $cell_pu_w}]
    set pc  [expr {($px1 + $px2) / 2.0}]

    set cx [expr {$cell_w / 2.0}]

    # diffusion
    RX ndiff $nx1 -0.145 $nx2 0.69
    RX ndiff $ax1 0.69 $nx2 [expr {$cell_h + 0.145}]
    RX pdiff $px1 -0.145 $px2 0.71

    # pull-down and pull-up gates
    R  poly 0.07 $yg1 2.435 $yg2
    R  poly 2.165 $yg1 2.435 0.73
    R  poly 2.645 $yg1 [expr {$cell_w - 0.07}] $yg2
    R  poly 2.645 $yg1 2.915 1.085

    # word line
    R  poly 0.0 $ywl $cell_w [expr {$ywl + $cell_l}]
    R  poly [expr {$cx - 0.165}] $ywl [expr {$cx + 0.165}] [expr {$ywl + 0.27}]
    R  pc [expr {$cx - 0.085}] 1.35 [expr {$cx + 0.085}] 1.52
    R  li [expr {$cx - 0.165}] 1.35 [expr {$cx + 0.165}] 1.52
    mcon $cx 1.435

    # supply contacts
    foreach x [list [expr {$nx1 + 0.145}] [expr {$cell_w - $nx1 - 0.145}]] { licon ndc $x 0.0 }
    foreach x [list $pc [expr {$cell_w - $pc}]] { licon pdc $x 0.0 }
    RX li 0.0 -0.085 0.51 0.085
    R  li [expr {$pc - 0.165}] -0.085 [expr {$cell_w - $pc + 0.165}] 0.085
    foreach x [list 0.14 $cx [expr {$cell_w - 0.14}]] {
        mcon $x 0.0
        via1 $x 0.0
    }

    # storage nodes and cross-couple
    foreach x [list $ac [expr {$cell_w - $ac}]] { licon ndc $x $yq }
    foreach x [list $pc [expr {$cell_w - $pc}]] { licon pdc $x $yq }
    R li [expr {$ac - 0.165}] 0.48 [expr {$pc + 0.165}] 0.65
    R li 2.135 0.48 [expr {$cell_w - $ac + 0.165}] 0.65
    R pc 2.215 0.48 2.385 0.65
    R pc 2.695 0.835 2.865 1.005
    R li 2.615 0.835 2.945 1.005
    R mcon 2.695 0.835 2.865 1.005
    R m1 [expr {$pc - 0.115}] 0.805 2.965 1.035
    R m1 [expr {$pc - 0.115}] 0.42 [expr {$pc + 0.115}] 1.035
    R mcon [expr {$pc - 0.085}] 0.48 [expr {$pc + 0.085}] 0.65

    # bitline contacts
    foreach x [list $ac [expr {$cell_w - $ac}]] {
        licon ndc $x $cell_h
        R li [expr {$x - 0.165}] [expr {$cell_h - 0.085}] [expr {$x + 0.165}] [expr {$cell_h + 0.085}]
        mcon $x $cell_h
        via1 $x $cell_h
    }
}

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

cellname rename (UNNAMED) column
snap internal

# Cell 15 sits on the periphery and cell 0 at the top. Odd rows are mirrored.
set array_y0 0.0
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set slot [expr {$rows - 1 - $row}]
    set ::oy [expr {$array_y0 + $slot * $cell_h}]
    set ::flip [expr {$slot % 2}]
    bitcell
    set ::flip 0
    pin WL$row m1 [expr {$cell_w / 2.0}] [expr {$::oy + ($slot % 2 ? $cell_h - 1.435 : 1.435)}] 0.12
}
set ::oy 0.0
set array_top [expr {$array_y0 + $rows * $cell_h}]

# bitlines and supplies
set bl_x [expr {0.20 + $cell_pd_w - $cell_pg_w / 2.0}]
R m2 [expr {$bl_x - 0.13}] $array_y0 [expr {$bl_x + 0.13}] $array_top
R m2 [expr {$cell_w - $bl_x - 0.13}] $array_y0 [expr {$cell_w - $bl_x + 0.13}] $array_top
R m2 0.01 $array_y0 0.27 $array_top
R m2 [expr {$cell_w - 0.27}] $array_y0 [expr {$cell_w - 0.01}] $array_top
R m2 [expr {$cell_w / 2.0 - 0.13}] $array_y0 [expr {$cell_w / 2.0 + 0.13}] $array_top
R nwell [expr {$bl_x + 0.21 + 0.34}] [expr {$array_y0 - 0.4}] [expr {$cell_w - $bl_x - 0.21 - 0.34}] [expr {$array_top + 0.4}]

# ----------------------------------------------------------------------------
# Periphery helpers
# ----------------------------------------------------------------------------

set cx [expr {$cell_w / 2.0}]

# Contact column over a diffusion strip from y1 to y2
proc ccol {type x y1 y2} {
    set n [expr {int(($y2 - $y1 - 0.12 - 0.17) / 0.34) + 1}]
    if {$n < 1} { set n 1 }
    set span [expr {($n - 1) * 0.34}]
    set y0 [expr {($y1 + $y2) / 2.0 - $span / 2.0}]
    for {set i 0} {$i < $n} {incr i} { licon $type $x [expr {$y0 + $i * 0.34}] }
    R li [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
}

# Poly contact with its li pad
proc pcon {x y} {
    R poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    R pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R li   [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

proc tap {kind x y} {
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    R $d  [expr {$x - 0.205}] [expr {$y - 0.125}] [expr {$x + 0.205}] [expr {$y + 0.125}]
    R $c  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R li  [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    mcon $x $y
}

proc wire {layer x1 y1 x2 y2 {w 0.17}} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        R $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        R $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# ----------------------------------------------------------------------------
# Supplies and taps of the array
# ----------------------------------------------------------------------------

set vss_l   0.14
set vddp_x  4.68

# VSS bar joins both edge lines and taps the substrate
R m1 0.01 -0.65 [expr {$cell_w - 0.01}] -0.45
via1 $vss_l -0.55
via1 [expr {$cell_w - 0.14}] -0.55
tap p 0.60 -0.55
tap p [expr {$cell_w - 0.60}] -0.55

# the same bar and taps over cell 0
set yt [expr {$array_top + 0.55}]
R m1 0.01 [expr {$yt - 0.1}] [expr {$cell_w - 0.01}] [expr {$yt + 0.1}]
via1 $vss_l $yt
via1 [expr {$cell_w - 0.14}] $yt
tap p 0.60 $yt
tap p [expr {$cell_w - 0.60}] $yt
R m2 0.01 $array_top 0.27 [expr {$yt + 0.16}]
R m2 [expr {$cell_w - 0.27}] $array_top [expr {$cell_w - 0.01}] [expr {$yt + 0.16}]
R m2 [expr {$cx - 0.13}] $array_top [expr {$cx + 0.13}] [expr {$yt + 0.45}]
tap n $cx [expr {$yt + 0.45}]
via1 $cx [expr {$yt + 0.45}]
R nwell [expr {$bl_x + 0.55}] $array_top [expr {$cell_w - $bl_x - 0.55}] [expr {$yt + 0.76}]

# VDD leaves the array on met3
R m2 [expr {$cx - 0.13}] -1.0 [expr {$cx + 0.13}] 0.0
via2 $cx 0.7
via2 $cx -1.0
tap n $cx -1.0
via1 $cx -1.0

# ----------------------------------------------------------------------------
# Precharge and equalizer
# ----------------------------------------------------------------------------

set y_blj -1.46
set pt [expr {$y_blj - 0.25}]
set pb [expr {$pt - $pch_w}]
set g_eq  [list [expr {$cx - $pch_l / 2.0}] [expr {$cx + $pch_l / 2.0}]]
set c_bl  [expr {$cx - $pch_l / 2.0 - 0.30}]
set c_blb [expr {$cx + $pch_l / 2.0 + 0.30}]
set g_p1  [list [expr {$c_bl - 0.14 - $pch_l}] [expr {$c_bl - 0.14}]]
set g_p2  [list [expr {$c_blb + 0.14}] [expr {$c_blb + 0.14 + $pch_l}]]
set c_vl  [expr {[lindex $g_p1 0] - 0.14}]
set c_vr  [expr {[lindex $g_p2 1] + 0.14}]

R pdiff [expr {$c_vl - 0.145}] $pb [expr {$c_bl + 0.145}] $pt
R pdiff [expr {$c_blb - 0.145}] $pb [expr {$c_vr + 0.145}] $pt
set eq_pad [expr {($pch_w - $pch_eq_w) / 2.0}]
R pdiff $c_bl [expr {$pb + $eq_pad}] $c_blb [expr {$pt - $eq_pad}]
foreach g [list $g_p1 $g_eq $g_p2] { R poly [lindex $g 0] [expr {$pb - 0.28}] [lindex $g 1] [expr {$pt + 0.13}] }
R poly [lindex $g_p1 0] [expr {$pb - 0.28}] [lindex $g_p2 1] [expr {$pb - 0.13}]
pcon $cx [expr {$pb - 0.32}]
mcon $cx [expr {$pb - 0.32}]
pin PCH_N m1 $cx [expr {$pb - 0.32}] 0.12

# bitline contacts jump to the bitlines in met1
foreach {c b} [list $c_bl $bl_x $c_blb [expr {$cell_w - $bl_x}]] {
    ccol pdc $c $pb $pt
    R li [expr {$c - 0.085}] $pt [expr {$c + 0.085}] [expr {$y_blj + 0.085}]
    mcon $c $y_blj
    wire m1 $c $y_blj $b $y_blj
    via1 $b $y_blj
}

# VDDP rail
set y_vp [expr {$pb - 0.78}]
foreach c [list $c_vl $c_vr] {
    ccol pdc $c $pb $pt
    R li [expr {$c - 0.085}] $y_vp [expr {$c + 0.085}] $pb
    mcon $c $y_vp
}
wire m1 $c_vl $y_vp $vddp_x $y_vp 0.29
via1 $vddp_x $y_vp
via2 $vddp_x $y_vp
R nwell [expr {$bl_x + 0.21 + 0.34}] [expr {$pb - 0.3}] [expr {$cell_w - $bl_x - 0.21 - 0.34}] 0.0

# ----------------------------------------------------------------------------
# Write driver
# ----------------------------------------------------------------------------

set y_vs  [expr {$y_vp - 0.46}]
set y_dpc [expr {$y_vs - 0.43}]
set wt    [expr {$y_dpc - 0.275}]
set wb    [expr {$wt - $wd_w}]
set c_wl  $bl_x
set c_wr  [expr {$cell_w - $bl_x}]
set g_wl  [list [expr {$c_wl + 0.14}] [expr {$c_wl + 0.14 + $wd_l}]]
set g_wr  [list [expr {$c_wr - 0.14 - $wd_l}] [expr {$c_wr - 0.14}]]
set g_db  [list [expr {$cx - 0.14 - $wd_l}] [expr {$cx - 0.14}]]
set g_d   [list [expr {$cx + 0.14}] [expr {$cx + 0.14 + $wd_l}]]

R ndiff [expr {$c_wl - 0.145}] $wb [expr {$c_wr + 0.145}] $wt
foreach c [list $c_wl $cx $c_wr] { ccol ndc $c $wb $wt }
foreach c [list $c_wl $c_wr] {
    mcon $c [expr {($wb + $wt) / 2.0}]
    via1 $c [expr {($wb + $wt) / 2.0}]
}

# write clock fingers meet under the strip
set y_wc [expr {$wb - 0.505}]
foreach g [list $g_wl $g_wr] { R poly [lindex $g 0] [expr {$wb - 0.58}] [lindex $g 1] [expr {$wt + 0.13}] }
R poly [lindex $g_wl 0] [expr {$wb - 0.58}] [lindex $g_wr 1] [expr {$wb - 0.43}]
pcon $cx $y_wc
mcon $cx $y_wc
pin WCLK m1 $cx $y_wc 0.12

# data gates contact above the strip
R poly [lindex $g_db 0] [expr {$wb - 0.13}] [lindex $g_db 1] [expr {$y_dpc + 0.165}]
R poly [lindex $g_d 0] [expr {$wb - 0.13}] [lindex $g_d 1] [expr {$y_dpc + 0.165}]
R poly [expr {$cx - 0.585}] [expr {$y_dpc - 0.165}] [lindex $g_db 1] [expr {$y_dpc + 0.165}]
R poly [lindex $g_d 0] [expr {$y_dpc - 0.165}] [expr {$cx + 0.585}] [expr {$y_dpc + 0.165}]
pcon [expr {$cx - 0.45}] $y_dpc
pcon [expr {$cx + 0.45}] $y_dpc
mcon [expr {$cx - 0.45}] $y_dpc
mcon [expr {$cx + 0.45}] $y_dpc
pin DB m1 [expr {$cx - 0.45}] $y_dpc -0.12
pin D  m1 [expr {$cx + 0.45}] $y_dpc 0.12

# ground contact rises between the data gates to the VSS rail
R li [expr {$cx - 0.085}] $wt [expr {$cx + 0.085}] [expr {$y_vs + 0.085}]
mcon $cx $y_vs
wire m1 $vss_l $y_vs $cx $y_vs 0.2
via1 $vss_l $y_vs

# ----------------------------------------------------------------------------
# Sense amplifier: isolation gates and PMOS pair
# ----------------------------------------------------------------------------

# One PMOS strip a side, mirrored about the centre line. The pair's gates
# cross over, MP1's below the strip and MP2's above it.
set st  [expr {$y_wc - 1.8}]
set sb  [expr {$st - max($sa_iso_w, $sa_p_w)}]
set sm  [expr {$sb + min($sa_iso_w, $sa_p_w) / 2.0}]

# Strips of two widths meet at the sense node, which then needs 0.25 um of
# diffusion on each side to keep both gates straight.
set sn_gap [expr {$sa_iso_w == $sa_p_w ? 0.14 : 0.25}]
set c_sn  [expr {$bl_x + 0.14 + $sa_iso_l + $sn_gap}]
set c_snb [expr {$cell_w - $c_sn}]
set c_pv  [expr {$c_sn + $sn_gap + $sa_p_l + 0.14}]
set x_pc1 [expr {$cx - 0.25}]
set x_pc2 [expr {$cx + 0.25}]

foreach side {0 1} {
    if {$side} { set m -1; set o $cell_w } else { set m 1; set o 0.0 }
    set xb  [expr {$o + $m * $bl_x}]
    set xn  [expr {$o + $m * $c_sn}]
    set xv  [expr {$o + $m * $c_pv}]
    R pdiff [expr {min($xb - $m * 0.145, $xn)}] $sb [expr {max($xb - $m * 0.145, $xn)}] [expr {$sb + $sa_iso_w}]
    R pdiff [expr {min($xn, $xv + $m * 0.145)}] $sb [expr {max($xn, $xv + $m * 0.145)}] [expr {$sb + $sa_p_w}]
    ccol pdc $xb $sb [expr {$sb + $sa_iso_w}]
    ccol pdc $xn $sb [expr {$sb + min($sa_iso_w, $sa_p_w)}]
    ccol pdc $xv $sb [expr {$sb + $sa_p_w}]
    set gi [list [expr {$o + $m * ($bl_x + 0.14)}] [expr {$o + $m * ($bl_x + 0.14 + $sa_iso_l)}]]
    R poly [expr {min([lindex $gi 0], [lindex $gi 1])}] [expr {$sb - 0.13}] [expr {max([lindex $gi 0], [lindex $gi 1])}] [expr {$st + 0.845}]
    foreach x [list $xb $xn] {
        mcon $x $sm
        via1 $x $sm
    }
    mcon $xv $sm
}
set g_p1 [list [expr {$c_sn + $sn_gap}] [expr {$c_sn + $sn_gap + $sa_p_l}]]
set g_p2 [list [expr {$cell_w - $c_sn - $sn_gap - $sa_p_l}] [expr {$cell_w - $c_sn - $sn_gap}]]

# MP1 gate to SNB under the strip
R poly [lindex $g_p1 0] [expr {$sb - 0.485}] [lindex $g_p1 1] [expr {$sb + $sa_p_w + 0.13}]
R poly [lindex $g_p1 0] [expr {$sb - 0.485}] [expr {$x_pc1 + 0.135}] [expr {$sb - 0.155}]
pcon $x_pc1 [expr {$sb - 0.32}]
R li [expr {$c_snb - 0.085}] [expr {$sb - 0.405}] [expr {$c_snb + 0.085}] $sb
R li [expr {$x_pc1 - 0.165}] [expr {$sb - 0.405}] [expr {$c_snb + 0.085}] [expr {$sb - 0.235}]

# MP2 gate to SN over the strip
R poly [lindex $g_p2 0] [expr {$sb - 0.13}] [lindex $g_p2 1] [expr {$st + 0.485}]
R poly [expr {$x_pc2 - 0.135}] [expr {$st + 0.155}] [lindex $g_p2 1] [expr {$st + 0.485}]
pcon $x_pc2 [expr {$st + 0.32}]
R li [expr {$c_sn - 0.085}] $sb [expr {$c_sn + 0.085}] [expr {$st + 0.405}]
R li [expr {$c_sn - 0.085}] [expr {$st + 0.235}] [expr {$x_pc2 + 0.165}] [expr {$st + 0.405}]

# isolation gates share one poly bar
set gi_l [expr {$bl_x + 0.14}]
R poly $gi_l [expr {$st + 0.695}] [expr {$cell_w - $gi_l}] [expr {$st + 0.845}]
R poly [expr {$cx - 0.135}] [expr {$st + 0.695}] [expr {$cx + 0.135}] [expr {$st + 1.025}]
R pc [expr {$cx - 0.085}] [expr {$st + 0.775}] [expr {$cx + 0.085}] [expr {$st + 0.945}]
R li [expr {$cx - 0.165}] [expr {$st + 0.775}] [expr {$cx + 0.165}] [expr {$st + 0.945}]
mcon $cx [expr {$st + 0.86}]
pin ISO m1 $cx [expr {$st + 0.86}] 0.12

# VDDP to the met3 supply, n-well tap to VDD
set x_vv [expr {max($cell_w - $c_pv, $cx + 0.63)}]
wire m1 $c_pv $sm $x_vv $sm
via1 $x_vv $sm
via2 $x_vv $sm
wire m3 $x_vv $sm $vddp_x $sm 0.3
tap n $cx [expr {$st + 1.35}]
via1 $cx [expr {$st + 1.35}]
via2 $cx [expr {$st + 1.35}]
R nwell [expr {$bl_x - 0.325}] [expr {$sb - 0.18}] [expr {$cell_w - $bl_x + 0.325}] [expr {$st + 1.66}]

# bitlines end on the isolation gates
R m2 [expr {$bl_x - 0.13}] $sm [expr {$bl_x + 0.13}] 0.0
R m2 [expr {$cell_w - $bl_x - 0.13}] $sm [expr {$cell_w - $bl_x + 0.13}] 0.0
R m2 0.01 -0.7 0.27 0.0
R m2 [expr {$cell_w - 0.14}] -0.7 $cell_w 0.0

# ----------------------------------------------------------------------------
# Sense amplifier: NMOS pair, common centroid
# ----------------------------------------------------------------------------

# Fingers from left to right: dummy, A, B, B, A, dummy, where A is MN1
# (drain SN, gate SNB) and B is MN2 (drain SNB, gate SN). Nodes n0 to n6
# are VSS SN tail SNB tail SN VSS.
set at  [expr {$sb - 1.45}]
set ab  [expr {$at - $sa_n_w / 2.0}]
set am  [expr {($at + $ab) / 2.0}]
set pitch [expr {$sa_n_l + 0.28}]
set nodes {}
for {set i -3} {$i <= 3} {incr i} { lappend nodes [expr {$cx + $i * $pitch}] }
R ndiff [expr {[lindex $nodes 0] - 0.145}] $ab [expr {[lindex $nodes 6] + 0.145}] $at
foreach x $nodes { ccol ndc $x $ab $at }
set gates {}
for {set i 0} {$i < 6} {incr i} {
    set x0 [expr {[lindex $nodes $i] + 0.14}]
    lappend gates [list $x0 [expr {$x0 + $sa_n_l}]]
}

# B gates to SN above
foreach i {2 3} { R poly [lindex $gates $i 0] [expr {$ab - 0.13}] [lindex $gates $i 1] [expr {$at + 0.58}] }
R poly [lindex $gates 2 0] [expr {$at + 0.43}] [lindex $gates 3 1] [expr {$at + 0.58}]
pcon $cx [expr {$at + 0.505}]
R poly [lindex $gates 2 0] [expr {$at + 0.34}] [lindex $gates 3 1] [expr {$at + 0.67}]
foreach i {1 5} { R li [expr {[lindex $nodes $i] - 0.085}] $at [expr {[lindex $nodes $i] + 0.085}] [expr {$at + 0.59}] }
mcon $c_sn [expr {$at + 0.505}]
via1 $c_sn [expr {$at + 0.505}]

# A gates to SNB below
foreach i {1 4} { R poly [lindex $gates $i 0] [expr {$ab - 0.58}] [lindex $gates $i 1] [expr {$at + 0.13}] }
R poly [lindex $gates 1 0] [expr {$ab - 0.58}] [lindex $gates 4 1] [expr {$ab - 0.43}]
pcon $cx [expr {$ab - 0.505}]
set x_snbv [expr {$cx + 0.95}]
R li [expr {$cx - 0.085}] [expr {$ab - 0.59}] [expr {$cx + 0.085}] $ab
R li [expr {$cx - 0.165}] [expr {$ab - 0.59}] [expr {$x_snbv + 0.085}] [expr {$ab - 0.42}]
mcon $x_snbv [expr {$ab - 0.505}]
via1 $x_snbv [expr {$ab - 0.505}]
wire m2 $x_snbv [expr {$ab - 0.505}] $c_snb [expr {$ab - 0.505}] 0.32

# Dummies held off, gate and outer diffusion on VSS. Their inner diffusion
# is the SN drain of MN1, so they are in the schematic as well (MD1, MD2),
# and the SNB load right of the tail matches them. Each drops to the
# substrate tap of the VSS line below in li, clear of the SN and SNB
# contacts of the pair.
set y_dummy_vss [expr {$ab - 1.05 - $sa_tail_w / 2.0 - 0.78}]
foreach {i n0 side} {0 0 1 5 6 -1} {
    set g [lindex $gates $i]
    set xn [lindex $nodes $n0]
    set xp [expr {$xn + $side * 0.04}]
    set xd [expr {$xn - $side * 0.31}]
    R poly [lindex $g 0] [expr {$ab - 0.615}] [lindex $g 1] [expr {$at + 0.13}]
    R poly [expr {min($xp - 0.135, [lindex $g 0])}] [expr {$ab - 0.615}] [expr {max($xp + 0.135, [lindex $g 1])}] [expr {$ab - 0.285}]
    pcon $xp [expr {$ab - 0.45}]
    R li [expr {$xn - 0.085}] [expr {$ab - 0.535}] [expr {$xn + 0.085}] $ab
    R li [expr {min($xd, $xp) - 0.085}] [expr {$ab - 0.535}] [expr {max($xd, $xp) + 0.085}] [expr {$ab - 0.365}]
    R li [expr {$xd - 0.085}] [expr {$y_dummy_vss - 0.085}] [expr {$xd + 0.085}] [expr {$ab - 0.365}]
}

# SN strap over the strip joins n1, n5, the B gates and c_sn
R li [expr {min($c_sn, [lindex $nodes 1]) - 0.085}] [expr {$at + 0.42}] [expr {[lindex $nodes 5] + 0.085}] [expr {$at + 0.59}]

# tail bar and drop to the shared tail
foreach i {2 4} { mcon [lindex $nodes $i] $am }
wire m1 [lindex $nodes 2] $am [lindex $nodes 4] $am

# ----------------------------------------------------------------------------
# Sense amplifier: tail
# ----------------------------------------------------------------------------

# Two fingers about the centre line, tail in the middle, so sa_tail_w must
# be at least 0.84 um.
set mt  [expr {$ab - 1.05}]
set mb  [expr {$mt - $sa_tail_w / 2.0}]
set mm  [expr {($mt + $mb) / 2.0}]
set c_tv [expr {$sa_tail_l + 0.28}]
R ndiff [expr {$cx - $c_tv - 0.145}] $mb [expr {$cx + $c_tv + 0.145}] $mt
ccol ndc $cx $mb $mt
mcon $cx $mm
wire m1 $cx $am $cx $mm
set y_r [expr {$mb - 0.78}]
foreach x [list [expr {$cx - $c_tv}] [expr {$cx + $c_tv}]] {
    ccol ndc $x $mb $mt
    R li [expr {$x - 0.085}] $y_r [expr {$x + 0.085}] $mb
    mcon $x $y_r
}
foreach s {-1 1} {
    set x0 [expr {$cx + $s * 0.14}]
    set x1 [expr {$cx + $s * (0.14 + $sa_tail_l)}]
    R poly [expr {min($x0, $x1)}] [expr {$mb - 0.28}] [expr {max($x0, $x1)}] [expr {$mt + 0.13}]
}
R poly [expr {$cx - 0.14 - $sa_tail_l}] [expr {$mb - 0.28}] [expr {$cx + 0.14 + $sa_tail_l}] [expr {$mb - 0.13}]
pcon $cx [expr {$mb - 0.32}]
mcon $cx [expr {$mb - 0.32}]
pin SAE m1 $cx [expr {$mb - 0.32}] 0.14
wire m1 $vss_l $y_r [expr {$cell_w - 0.14}] $y_r 0.2
via1 $vss_l $y_r
via1 [expr {$cell_w - 0.14}] $y_r
tap p 0.60 $y_r
tap p [expr {$cell_w - 0.60}] $y_r

# ----------------------------------------------------------------------------
# Sense amplifier: SNB dummy load
# ----------------------------------------------------------------------------

# The pair leaves SN two drain regions beside held-off dummies and SNB only
# one, which gave the amplifier a systematic offset. MD3 and MD4 at the
# pair's finger size give SNB the same drain and gate overlap:
#   tail VSS | MD3 | SNB | MD4 | VSS
# The strip grows out of the tail's right VSS node, so the SNB contacts sit
# right under the SNB line and need no jog, which would load SNB alone.
set x_step [expr {$cx + $c_tv + 0.145}]
set x_dv   [expr {$c_snb + $pitch}]
set x_drop [expr {[lindex $nodes 6] + 0.31}]

# The top sits 0.21 um of poly spacing under the right dummy's gate pad.
set dt  [expr {$ab - 0.955}]
set db  [expr {$dt - $sa_n_w / 2.0}]
set dm  [expr {($dt + $db) / 2.0}]
R ndiff $x_step $db [expr {$x_dv + 0.145}] $dt
foreach x [list $c_snb $x_dv] { ccol ndc $x $db $dt }

# gates on one poly bar under the strip, clear of the substrate tap
set g_d3 [expr {$c_snb - 0.14 - $sa_n_l}]
set g_d4 [expr {$c_snb + 0.14}]
foreach x0 [list $g_d3 $g_d4] { R poly $x0 [expr {$db - 0.405}] [expr {$x0 + $sa_n_l}] [expr {$dt + 0.13}] }
set x_dp [grid [expr {($x_step + $g_d3) / 2.0}]]
R poly [expr {$x_dp - 0.135}] [expr {$db - 0.405}] [expr {$g_d4 + $sa_n_l}] [expr {$db - 0.155}]
pcon $x_dp [expr {$db - 0.32}]
R li [expr {$cx + $c_tv - 0.085}] [expr {$db - 0.405}] [expr {$x_dp + 0.165}] [expr {$db - 0.235}]

# outer VSS node on the right dummy's drop, SNB up to its line
R li [expr {$x_dv - 0.085}] [expr {$db - 0.02}] [expr {$x_drop + 0.085}] [expr {$dt + 0.02}]
mcon $c_snb $dm
via1 $c_snb $dm

# ----------------------------------------------------------------------------
# Output latch and Q buffer
# ----------------------------------------------------------------------------

# Diffusion strip with a contact column at each node
proc strip {type top bottom x1 x2 nodes} {
    if {$type eq "n"} { set d ndiff; set c ndc } else { set d pdiff; set c pdc }
    R $d [expr {$x1 - 0.145}] $bottom [expr {$x2 + 0.145}] $top
    foreach x $nodes { ccol $c $x $bottom $top }
}

# n-well tap off the VDD line through a met3 jog
proc ntap_row {x y} {
    global cx
    tap n $x $y
    via1 $x $y
    via2 $x $y
    wire m3 $cx $y $x $y 0.3
}

# Latch inputs and foot, one strip under the rail:
#   foot |SAE| VSS |QRST| x |reset| foot |set| xb
# The left half is 0.42 um wide and the right half 0.84 um, so the strip
# steps at the x contact, which sits 0.25 um from both gates.
set ct   [expr {$y_r - 0.45}]
set cb   [expr {$ct - $ol_in_w}]
set cb_n [expr {$ct - $ol_foot_w}]
set x_f1 0.825
set x_v1 [expr {$x_f1 + 0.28 + $ol_foot_l}]
set x_x  [expr {$x_v1 + 0.14 + $ol_qrst_l + 0.25}]
set g_re [list [expr {$x_x + 0.25}] [expr {$x_x + 0.25 + $ol_in_l}]]
set x_f2 $cx
set g_se [list [expr {2.0 * $cx - [lindex $g_re 1]}] [expr {2.0 * $cx - [lindex $g_re 0]}]]
set x_xb [expr {[lindex $g_se 1] + 0.14}]
R ndiff [expr {$x_f1 - 0.145}] $cb_n $x_x $ct
R ndiff $x_x $cb [expr {$x_xb + 0.145}] $ct
foreach x [list $x_f1 $x_v1 $x_x] { ccol ndc $x $cb_n $ct }
foreach x [list $x_f2 $x_xb] { ccol ndc $x $cb $ct }
set y_fm [expr {($ct + $cb_n) / 2.0}]

# foot ends joined in met1
mcon $x_f1 $y_fm
mcon $x_f2 $y_fm
wire m1 $x_f1 $y_fm $x_f2 $y_fm 0.23

# VSS up to the rail
R li [expr {$x_v1 - 0.085}] $ct [expr {$x_v1 + 0.085}] [expr {$y_r + 0.085}]
mcon $x_v1 $y_r

# SAE and QRST gates rise under the rail
set y_sae [expr {$mb - 0.32}]
set y_qr  [expr {$mt - 0.24}]
set g_fc [expr {$x_f1 + 0.14 + $ol_foot_l / 2.0}]
set g_qc [expr {$x_v1 + 0.14 + $ol_qrst_l / 2.0}]
R poly [expr {$g_fc - $ol_foot_l / 2.0}] [expr {$cb_n - 0.13}] [expr {$g_fc + $ol_foot_l / 2.0}] $y_sae
pcon $g_fc $y_sae
mcon $g_fc $y_sae
R poly [expr {$g_qc - $ol_qrst_l / 2.0}] [expr {$cb_n - 0.13}] [expr {$g_qc + $ol_qrst_l / 2.0}] $y_qr
pcon $g_qc $y_qr
mcon $g_qc $y_qr

# SAE crosses the pitch in met1
R m1 0.0 [expr {$y_sae - 0.085}] $cell_w [expr {$y_sae + 0.085}]

# x and xb leave on met2
set y_xv [expr {$cb + 0.17}]
R li [expr {$x_x - 0.085}] [expr {$y_xv - 0.085}] [expr {$x_x + 0.085}] $ct
mcon $x_x $y_xv
via1 $x_x $y_xv
set y_xbv [expr {$cb + 0.25}]
mcon $x_xb $y_xbv
via1 $x_xb $y_xbv

# Sense-node inverters, NMOS above PMOS on shared gates:
#   reset |SN| VSS |SNB| set   and   reset |SN| VDDP |SNB| set
# reset and set rise straight to the gates of the latch strip.
set x_rs [expr {[lindex $g_re 0] + $ol_in_l / 2.0}]
set x_st [expr {2.0 * $cx - $x_rs}]
set y_rg [expr {$cb - 0.30}]
set at2  [expr {$y_rg - 0.55}]
set ab2  [expr {$at2 - $ol_inv_n_w}]
set y_sg [expr {$ab2 - 0.30}]
set pt2  [expr {$ab2 - 0.60}]
set pb2  [expr {$pt2 - $ol_inv_p_w}]
set am2  [expr {($at2 + $ab2) / 2.0}]
set pm2  [expr {($pt2 + $pb2) / 2.0}]
strip n $at2 $ab2 $x_rs $x_st [list $x_rs $cx $x_st]
strip p $pt2 $pb2 $x_rs $x_st [list $x_rs $cx $x_st]
foreach g [list $g_re $g_se] {
    R poly [lindex $g 0] [expr {$y_rg - 0.1}] [lindex $g 1] [expr {$ct + 0.13}]
}
foreach x [list $x_rs $x_st] {
    pcon $x $y_rg
    R li [expr {$x - 0.085}] $pb2 [expr {$x + 0.085}] $y_rg
}
foreach {x xs} [list $c_sn [expr {$x_rs + 0.14}] $c_snb [expr {$x_st - 0.14}]] {
    set g0 [expr {$x < $cx ? $xs : $xs - $ol_inv_l}]
    R poly $g0 [expr {$pb2 - 0.13}] [expr {$g0 + $ol_inv_l}] [expr {$at2 + 0.13}]
    R poly [expr {min($x, $g0)}] [expr {$y_sg - 0.075}] [expr {max($x, $g0 + $ol_inv_l)}] [expr {$y_sg + 0.075}]
    pcon $x $y_sg
    mcon $x $y_sg
    via1 $x $y_sg
}

# sense nodes end on the inverter gates
wire m2 $c_sn $sm $c_sn [expr {$at + 0.505}] 0.26
wire m2 $c_snb $sm $c_snb [expr {$ab - 0.505}] 0.26
wire m2 $c_sn [expr {$at + 0.505}] $c_sn $y_sg 0.14
wire m2 $c_snb [expr {$ab - 0.505}] $c_snb $y_sg 0.14

# inverter supplies
mcon $cx $am2
wire m1 $vss_l $am2 $cx $am2 0.2
via1 $vss_l $am2
mcon $cx $pm2
wire m1 $cx $pm2 $vddp_x $pm2 0.2
via1 $vddp_x $pm2
via2 $vddp_x $pm2
ntap_row 0.75 $pm2

# Latch pair and Q buffer, PMOS above NMOS on shared gates:
#   Q |xb| VDDP |xb| x     VDDP |x| xb     (MPB 0.84 um up to the VDDP step)
#   Q |xb| VSS  |xb| x     VSS  |x| xb
set n_q  0.90
set n_s1 [expr {$n_q + 0.14 + $ol_buf_l + 0.25}]
set n_x  [expr {$n_s1 + 0.25 + $ol_keep_l + 0.14}]
set n_s2 [expr {$n_x + 0.62}]
set n_xb [expr {$n_s2 + 0.28 + $ol_keep_l}]
set gb1 [list [expr {$n_q + 0.14}] [expr {$n_q + 0.14 + $ol_buf_l}]]
set gb2 [list [expr {$n_s1 + 0.25}] [expr {$n_s1 + 0.25 + $ol_keep_l}]]
set gb3 [list [expr {$n_s2 + 0.14}] [expr {$n_s2 + 0.14 + $ol_keep_l}]]

set y_bv [expr {$pb2 - 0.425}]
set qt   [expr {$pb2 - 0.85}]
set qb   [expr {$qt - $ol_keep_p_w}]
set qm   [expr {$qb + $ol_keep_p_w / 2.0}]
set y_bg [expr {$qb - 0.32}]
set nt   [expr {$qb - 0.60}]
set nb   [expr {$nt - $ol_keep_n_w}]
set nm   [expr {($nt + $nb) / 2.0}]
set y_xg [expr {$nb - 0.30}]
set y_vb [expr {$nb - 0.80}]

R pdiff [expr {$n_q - 0.145}] $qb $n_s1 [expr {$qb + $ol_buf_p_w}]
ccol pdc $n_q $qb [expr {$qb + $ol_buf_p_w}]
strip p $qt $qb $n_s1 $n_x [list $n_s1 $n_x]
strip p $qt $qb $n_s2 $n_xb [list $n_s2 $n_xb]
strip n $nt $nb $n_q $n_x [list $n_q $n_s1 $n_x]
strip n $nt $nb $n_s2 $n_xb [list $n_s2 $n_xb]

R poly [lindex $gb1 0] [expr {$nb - 0.13}] [lindex $gb1 1] [expr {$qb + $ol_buf_p_w + 0.13}]
R poly [lindex $gb2 0] [expr {$nb - 0.13}] [lindex $gb2 1] [expr {$qt + 0.13}]
R poly [lindex $gb3 0] [expr {$y_xg - 0.075}] [lindex $gb3 1] [expr {$qt + 0.13}]

# xb gates joined in poly between the strips, and to the xb nodes in li
R poly [lindex $gb1 0] [expr {$y_bg - 0.165}] [lindex $gb2 1] [expr {$y_bg + 0.165}]
pcon $n_s1 $y_bg
R li [expr {$n_s1 - 0.165}] [expr {$y_bg - 0.085}] [expr {$n_xb + 0.085}] [expr {$y_bg + 0.085}]
R li [expr {$n_xb - 0.085}] $nb [expr {$n_xb + 0.085}] $y_bv
R li [expr {$n_xb - 0.085}] [expr {$y_bv - 0.085}] [expr {$x_xb + 0.165}] [expr {$y_bv + 0.085}]
mcon $x_xb $y_bv
via1 $x_xb $y_bv
wire m2 $x_xb $y_xbv $x_xb $y_bv 0.26

# x down the middle in met1 to the x gate under the strips
set x_xg [expr {[lindex $gb3 1] + 0.41}]
via1 $x_x $y_bv
wire m1 $x_x $y_bv $n_x $y_bv 0.23
wire m1 $n_x $y_bv $n_x $y_xg 0.23
mcon $n_x $qm
mcon $n_x $nm
wire m1 $n_x $y_xg $x_xg $y_xg 0.23
R poly [lindex $gb3 0] [expr {$y_xg - 0.075}] $x_xg [expr {$y_xg + 0.075}]
pcon $x_xg $y_xg
mcon $x_xg $y_xg
wire m2 $x_x $y_xv $x_x $y_bv 0.26

# Q joins both strips in li
R li [expr {$n_q - 0.085}] $nb [expr {$n_q + 0.085}] [expr {$qb + $ol_buf_p_w}]
mcon $n_q $nm

# VDDP in met2 across the PMOS, VSS in met1 under the NMOS
foreach x [list $n_s1 $n_s2] {
    mcon $x $qm
    via1 $x $qm
    R li [expr {$x - 0.085}] $y_vb [expr {$x + 0.085}] $nb
    mcon $x $y_vb
}
wire m2 $n_s1 $qm $vddp_x $qm 0.26
via2 $vddp_x $qm
R m3 [expr {$vddp_x - 0.15}] [expr {$qm - 0.165}] [expr {$vddp_x + 0.15}] $y_vp
wire m1 $vss_l $y_vb $n_s2 $y_vb 0.2
via1 $vss_l $y_vb
tap p 0.60 $y_vb
R nwell 0.30 [expr {$qb - 0.22}] 3.60 [expr {$ab2 - 0.38}]
set bottom_y [expr {$y_vb - 0.40}]

R m2 0.01 $bottom_y 0.27 -0.7
R m2 [expr {$cell_w - 0.14}] $y_r $cell_w -0.7
wire m3 $cx 0.7 $cx $pm2 0.3

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------

pin BL   m2 $bl_x [expr {$array_top - 0.85}]
pin BLB  m2 [expr {$cell_w - $bl_x}] [expr {$array_top - 0.85}]
pin SN   m2 $c_sn [expr {$sm - 0.6}]
pin SNB  m2 $c_snb [expr {$sm - 0.6}]
pin QRST m1 $g_qc $y_qr
pin Q    m1 $n_q $nm
pin VDDP m3 $vddp_x [expr {$y_vp - 1.0}]
pin VDD  m3 $cx -2.0
pin VSS  m2 $vss_l -2.0

select top cell
set extent [box values]
puts [format "column: %.3f x %.3f um, bitcell %.3f x %.3f um" \
    [expr {([lindex $extent 2] - [lindex $extent 0]) * 0.005}] \
    [expr {([lindex $extent 3] - [lindex $extent 1]) * 0.005}] $cell_w $cell_h]
box values 0 0 0 0
gds write build/layout/column.gds
quit -noprompt
