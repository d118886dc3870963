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
# are SN SN tail SNB tail SN SN. The dummies' gates sit on SN as well.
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

# dummies with every terminal on SN, which LVS drops
foreach {i n0 n1} {0 0 1 5 5 6} {
    set g [lindex $gates $i]
    set gc [expr {([lindex $g 0] + [lindex $g 1]) / 2.0}]
    R poly [lindex $g 0] [expr {$ab - 0.13}] [lindex $g 1] [expr {$at + 0.505}]
    pcon $gc [expr {$at + 0.505}]
    R li [expr {[lindex $nodes $n0] - 0.085}] [expr {$am - 0.085}] [expr {[lindex $nodes $n1] + 0.085}] [expr {$am + 0.085}]
}

# SN strap over the strip joins n1, n5, the B gates and both dummy gates
set dummy_l [expr {[lindex $gates 0 0] + $sa_n_l / 2.0}]
set dummy_r [expr {[lindex $gates 5 0] + $sa_n_l / 2.0}]
R li [expr {min($c_sn - 0.085, $dummy_l - 0.165)}] [expr {$at + 0.42}] [expr {$dummy_r + 0.165}] [expr {$at + 0.59}]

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
via1 $cx [expr {$mb - 0.32}]
pin SAE m1 $cx [expr {$mb - 0.32}] 0.14
wire m1 $vss_l $y_r [expr {$cell_w - 0.14}] $y_r 0.2
via1 $vss_l $y_r
via1 [expr {$cell_w - 0.14}] $y_r
tap p 0.60 $y_r
tap p [expr {$cell_w - 0.60}] $y_r

# ----------------------------------------------------------------------------
# Output latch and Q buffer
# ----------------------------------------------------------------------------

# One device a row, each net on its own met2 track. A device's gate reaches
# its track at the poly contact, its source and drain below the strip.
set tracks [dict create SN 0.55 reset 0.95 set 1.35 foot 1.75 x 2.15 SAE 2.55 \
    xb 2.95 QRST 3.35 Q 3.75 VDDP 4.15 SNB 4.55 VSS $vss_l]
set taps {}

proc stub {net xc y} {
    global tracks taps
    set xt [dict get $tracks $net]
    mcon $xc $y
    R m1 [expr {min($xc, $xt)}] [expr {$y - 0.16}] [expr {max($xc, $xt)}] [expr {$y + 0.16}]
    via1 $xt $y
    lappend taps [list $net $y]
}

proc odev {type w l top source gate drain} {
    global cx
    set bottom [expr {$top - $w}]
    set xs [expr {$cx - $l / 2.0 - 0.14}]
    set xd [expr {$cx + $l / 2.0 + 0.14}]
    if {$type eq "n"} { set d ndiff; set c ndc } else { set d pdiff; set c pdc }
    R $d [expr {$xs - 0.145}] $bottom [expr {$xd + 0.145}] $top
    ccol $c $xs $bottom $top
    ccol $c $xd $bottom $top
    R poly [expr {$cx - $l / 2.0}] [expr {$bottom - 0.13}] [expr {$cx + $l / 2.0}] [expr {$top + 0.2}]
    pcon $cx [expr {$top + 0.32}]
    stub $gate $cx [expr {$top + 0.32}]
    R li [expr {$xs - 0.085}] [expr {$bottom - 0.485}] [expr {$xs + 0.085}] $bottom
    R li [expr {$xd - 0.085}] [expr {$bottom - 0.945}] [expr {$xd + 0.085}] $bottom
    stub $source $xs [expr {$bottom - 0.40}]
    stub $drain  $xd [expr {$bottom - 0.86}]
    return $bottom
}

# substrate tap beside a strip, tied to the left VSS line
proc ptap_row {y} {
    global vss_l
    tap p 0.60 $y
    R li $vss_l [expr {$y - 0.085}] 0.60 [expr {$y + 0.085}]
    mcon $vss_l $y
    via1 $vss_l $y
}

# n-well tap off the VDD line through a met3 jog
proc ntap_row {x y} {
    global cx
    tap n $x $y
    via1 $x $y
    via2 $x $y
    wire m3 $cx $y $x $y 0.3
}

# sense nodes, SAE and VDDP enter their tracks
set y_o [expr {$y_r - 0.6}]
wire m2 $c_sn $sm $c_sn $y_o 0.26
wire m2 $c_snb $sm $c_snb $y_o 0.26
wire m2 $c_sn $y_o [dict get $tracks SN] $y_o 0.26
wire m2 $c_snb $y_o [dict get $tracks SNB] $y_o 0.26
lappend taps [list SN $y_o] [list SNB $y_o] [list SAE [expr {$mb - 0.32}]]
set y_pv [expr {$y_o - 0.5}]
set x_pv [expr {[dict get $tracks VDDP] - 0.01}]
via2 $x_pv $y_pv
R m3 [expr {$x_pv - 0.165}] [expr {$y_pv - 0.165}] [expr {$vddp_x + 0.15}] [expr {$y_pv + 0.165}]
R m3 [expr {$vddp_x - 0.15}] [expr {$y_pv + 0.165}] [expr {$vddp_x + 0.15}] $y_vp
lappend taps [list VDDP $y_pv]

# PMOS of the input inverters and the keeper
set y [expr {$y_o - 1.2}]
ntap_row 3.55 $y
set ptop [expr {$y - 0.3}]
set y [expr {$ptop - 0.5}]
foreach {s g d w l} [list VDDP SN  reset $ol_inv_p_w  $ol_inv_l \
                          VDDP SNB set   $ol_inv_p_w  $ol_inv_l \
                          VDDP xb  x     $ol_keep_p_w $ol_keep_l \
                          VDDP x   xb    $ol_keep_p_w $ol_keep_l] {
    set b [odev p $w $l $y $s $g $d]
    set y [expr {$b - 1.7}]
}
R nwell 1.5 [expr {$b - 0.18}] 3.95 [expr {$ptop + 0.65}]

# NMOS
set y [expr {$y - 0.3}]
foreach {s g d w l tapped} [list VSS  SN    reset $ol_inv_n_w  $ol_inv_l  0 \
                                 VSS  SNB   set   $ol_inv_n_w  $ol_inv_l  0 \
                                 VSS  SAE   foot  $ol_foot_w   $ol_foot_l 1 \
                                 foot set   xb    $ol_in_w     $ol_in_l   0 \
                                 foot reset x     $ol_in_w     $ol_in_l   0 \
                                 VSS  QRST  x     $ol_qrst_w   $ol_qrst_l 0 \
                                 VSS  xb    x     $ol_keep_n_w $ol_keep_l 1 \
                                 VSS  x     xb    $ol_keep_n_w $ol_keep_l 0 \
                                 VSS  xb    Q     $ol_buf_n_w  $ol_buf_l  1] {
    set b [odev n $w $l $y $s $g $d]
    if {$tapped} { ptap_row [expr {$b + $w / 2.0}] }
    set y [expr {$b - 1.7}]
}

# Q buffer PMOS
set y [expr {$y - 0.3}]
set ptop [expr {$y + 0.5}]
set b [odev p $ol_buf_p_w $ol_buf_l $y VDDP xb Q]
set nb [expr {$b - 1.3}]
ntap_row 1.35 $nb
R nwell 0.9 [expr {$nb - 0.35}] 3.9 $ptop
set bottom_y [expr {$nb - 0.5}]

# tracks span their taps
foreach net [dict keys $tracks] {
    if {$net eq "VSS"} continue
    set ys {}
    foreach t $taps { if {[lindex $t 0] eq $net} { lappend ys [lindex $t 1] } }
    set x [dict get $tracks $net]
    wire m2 $x [tcl::mathfunc::max {*}$ys] $x [tcl::mathfunc::min {*}$ys] 0.26
}
R m2 0.01 $bottom_y 0.27 -0.7
R m2 [expr {$cell_w - 0.14}] $y_r $cell_w -0.7
wire m3 $cx 0.7 $cx $nb 0.3

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------

pin BL   m2 $bl_x [expr {$array_top - 0.85}]
pin BLB  m2 [expr {$cell_w - $bl_x}] [expr {$array_top - 0.85}]
pin SN   m2 $c_sn [expr {$sm - 0.6}]
pin SNB  m2 $c_snb [expr {$sm - 0.6}]
pin QRST m1 [dict get $tracks QRST] [lindex [lsearch -inline -index 0 $taps QRST] 1] -0.4
pin Q    m2 [dict get $tracks Q] [expr {[lindex [lsearch -inline -index 0 $taps Q] 1] - 0.4}]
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
