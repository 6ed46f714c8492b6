# A failed script leaves no GDS behind, because Magic exits 0 either way
file delete -force build/gds/gause_follower.gds

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

# TRUNKS
# Ports come first, INP beside VDD and away from INM, and DRV far from the output stage's
# high-impedance nodes. FOLD, MIRROR, NG, PG and PGS take the tracks nearest the devices,
# with empty tracks (-) between them, because every femtofarad on them costs phase margin.
set nets {
    INP VDD TAIL IBP INM VSS DRV PD PDB VBC
    {INM_MID NBD_MID} {INP_MID PREF_MID} {TAIL_MID MREF} {TOP_MID VP1} {NB_MID VN1}
    {C_MID BOT_MID} N_MID VBP VBN VNB - PGS - {MIRROR PG} - {FOLD NG}
}
trunks $nets

# TOP CELL
cellname create gause_follower
load gause_follower

# UNITS
# The dummies at both ends of every matched row have gate and diffusions on their supply.
set p_unit     {sg13_lv_pmos 2 8}
set p_top      {sg13_lv_pmos 8 1}
set p_in_src   {sg13_lv_pmos 8 4}
set p_in_drn   {sg13_lv_pmos 8 1}
set p_pull     {sg13_lv_pmos 2 1}
set p_float    {sg13_lv_pmos 1 2}
set n_pull     {sg13_lv_nmos 1 2}
set n_float    {sg13_lv_nmos 0.5 2}
set n_top      {sg13_lv_nmos 8 1}
set n_unit     {sg13_lv_nmos 2 16}
set n_mirror   {sg13_lv_nmos 4 20}
set n_replica  {sg13_lv_nmos 2 20}
set p_clamp    {sg13_lv_pmos 0.3 0.5}
set n_clamp    {sg13_lv_nmos 0.3 0.13}

set p_dummy    [unit $p_unit VDD VDD VDD]
set tail_src   [unit $p_unit VDD IBP TAIL_MID]
set top_src    [unit $p_unit VDD IBP TOP_MID]
set nb_src     [unit $p_unit VDD IBP NB_MID]
set c_src      [unit $p_unit VDD IBP C_MID]
set n_src      [unit $p_unit VDD IBP N_MID]

set top_dummy  [unit $p_top VDD VDD VDD]
set tail_cas   [unit $p_top TAIL_MID IBP TAIL]
set top_cas    [unit $p_top TOP_MID IBP PG]
set nb_cas     [unit $p_top NB_MID IBP VNB]
set c_cas      [unit $p_top C_MID IBP VBC]
set n_cas      [unit $p_top N_MID IBP VBN]

set src_dummy  [unit $p_in_src VDD VDD VDD]
set inm_src    [unit $p_in_src TAIL INM INM_MID]
set inp_src    [unit $p_in_src TAIL INP INP_MID]
set inm_src_r  [unit $p_in_src INM_MID INM TAIL]
set inp_src_r  [unit $p_in_src INP_MID INP TAIL]
set drn_dummy  [unit $p_in_drn VDD VDD VDD]
set inm_drn    [unit $p_in_drn INM_MID INM MIRROR]
set inp_drn    [unit $p_in_drn INP_MID INP FOLD]
set inm_drn_r  [unit $p_in_drn MIRROR INM INM_MID]
set inp_drn_r  [unit $p_in_drn FOLD INP INP_MID]

set pu_dummy   [unit $p_pull VDD VDD VDD]
set pu         [unit $p_pull VDD PG DRV]
set pu_ref     [unit $p_pull VDD VP1 VP1]
set fp_dummy   [unit $p_float VDD VDD VDD]
set fp         [unit $p_float PG VBP NG]
set fp_ref     [unit $p_float VP1 VBP VBP]

set nd_dummy   [unit $n_pull VSS VSS VSS]
set nd         [unit $n_pull VSS NG DRV]
set nd_ref     [unit $n_pull VSS VN1 VN1]
set fn_dummy   [unit $n_float VSS VSS VSS]
set fn         [unit $n_float NG VBN PGS]
set fn_ref     [unit $n_float VN1 VBN VBN]

set ntop_dummy [unit $n_top VSS VSS VSS]
set bot_cas    [unit $n_top NG VNB BOT_MID]
set nbd_cas    [unit $n_top NBD_MID VNB VNB]
set pref_cas   [unit $n_top PREF_MID VNB VBP]

set n_dummy    [unit $n_unit VSS VSS VSS]
set bot_src    [unit $n_unit VSS VNB BOT_MID]
set nbd_src    [unit $n_unit VSS VNB NBD_MID]
set pref_src   [unit $n_unit VSS VNB PREF_MID]

set mir_dummy  [unit $n_mirror VSS VSS VSS]
set ref_dummy  [unit $n_replica VSS VSS VSS]
set diode      [unit $n_mirror VSS MIRROR MIRROR]
set out        [unit $n_mirror FOLD MIRROR VSS]
set replica    [unit $n_replica VSS MREF MREF]

# MIRROR
# The mirror and its folding cascode sit above the nwell, next to the input pair's drains,
# to keep FOLD and MIRROR short. MOUT is cross-coupled with MDIODE and its replica
# MMIR_REF, and turns its FOLD side towards the trunks.
set rows_mirror [list \
    [list [list $mir_dummy $out $diode $mir_dummy] \
        {MIRROR} {FOLD VSS MIRROR}] \
    [list [list $ref_dummy $replica $out $mir_dummy] \
        {MREF MIRROR} {FOLD VSS MREF}] \
    [list [list [unit {sg13_lv_nmos 7 1} FOLD VBC PGS] [unit {sg13_lv_nmos 3.5 1} VBC VBC MREF] \
            [unit $n_clamp VSS PD MIRROR] [unit $n_clamp VSS PD VBC]] \
        {VBC PD} {FOLD VSS PGS MREF VBC MIRROR}]]
set y [lindex [stack 0 $rows_mirror psd psc VSS] 0]
set nwell_top [expr {$y - 1.5}]

# PMOS
# Input pair on top, drains first. The ten 2u/8u sources share two rows and their
# self-cascode tops one row in the same order. The pull-up row ends at the nwell edge,
# with the replicas MPREF_PU and MPREF_FP among the devices they copy.
set rows_p [list \
    [list [list $drn_dummy $inm_drn $inp_drn $inp_drn_r $inm_drn_r $inp_drn $inm_drn $inm_drn_r $inp_drn_r $drn_dummy] \
        {INM VDD INP} {FOLD - INP_MID VDD INM_MID MIRROR}] \
    [list [list $src_dummy $inm_src $inp_src $inp_src_r $inm_src_r $src_dummy] \
        {INM VDD INP} {INM_MID TAIL INP_MID VDD}] \
    [list [list $p_dummy $tail_src $top_src $nb_src $top_src $tail_src $p_dummy] \
        {IBP} {VDD TAIL_MID TOP_MID NB_MID}] \
    [list [list $p_dummy $tail_src $c_src $top_src $n_src $tail_src $p_dummy] \
        {IBP} {VDD TAIL_MID TOP_MID C_MID N_MID}] \
    [list [list $top_dummy $tail_cas $top_cas $nb_cas $top_cas $tail_cas \
            $tail_cas $c_cas $top_cas $n_cas $tail_cas $top_dummy] \
        {IBP} {TAIL_MID TOP_MID NB_MID C_MID N_MID TAIL VDD PG VNB VBC VBN}] \
    [list [list $fp_dummy $fp $fp_ref $fp_dummy \
            $pu_dummy $pu $pu $pu_ref $pu $pu $pu_dummy \
            [unit {sg13_lv_pmos 4 1} PG PD PGS] \
            [unit $p_clamp VDD PDB PG] [unit $p_clamp VDD PDB VBP] \
            [unit {sg13_lv_pmos 0.6 0.5} VDD PD PDB]] \
        {PG VP1 VBP PDB PD} {DRV VDD VP1 VBP NG PGS PDB PG}]]
lassign [stack [expr {$nwell_top - 1.0}] $rows_p nsd nsc VDD] nwell_bottom x_ends_p lanes_p
set nwell_bottom [expr {$nwell_bottom - 0.6}]
rect nwell [expr {$x_start - 1.6}] $nwell_top [expr {[tcl::mathfunc::max {*}$x_ends_p] + 1.6}] $nwell_bottom

# NMOS
# The pull-down, floating and cascode rows stand left of the nulling resistor, and the
# long 2u/16u row goes below them.
set rows_out [list \
    [list [list $nd_dummy $nd $nd $nd_ref $nd $nd $nd_dummy] \
        {NG VN1} {DRV VSS VN1}] \
    [list [list $fn_dummy $fn $fn_ref $fn_dummy \
            [unit $n_clamp VSS PD NG] [unit $n_clamp VSS PD VBN] [unit $n_clamp VSS PD PDB]] \
        {VBN PD} {NG PGS VN1 VBN VSS PDB}] \
    [list [list $ntop_dummy $bot_cas $nbd_cas $pref_cas $ntop_dummy] \
        {VNB} {NG VSS BOT_MID NBD_MID PREF_MID VNB VBP}]]
set rows_low [list \
    [list [list $n_dummy $bot_src $nbd_src $pref_src $n_dummy] \
        {VNB} {VSS BOT_MID NBD_MID PREF_MID}]]

# NULLING RESISTOR
# RNULL is 40 straight 20 um rppd segments in series, which LVS merges into one 800 um
# resistor. Both of its ends are at the top: PG on the left drops straight from the
# pull-up row, ZERO on the right rises to the capacitor.
set segments 40
set length 20.0
set band_top [expr {$nwell_bottom - 1.5 - 0.3}]
set res_y [expr {$band_top - 0.6 - $length / 2.0 - 1.14}]
set pad_top [expr {$res_y + $length / 2.0 + 0.24}]
set pad_bottom [expr {$res_y - $length / 2.0 - 0.24}]

# 2u/16u row below the resistor
lset rows_low 0 3 [expr {$res_y - $length / 2.0 - 1.45 - 1.0}]
set x_ends [lindex [stack [expr {$nwell_bottom - 1.5}] [concat $rows_out $rows_low] psd psc VSS] 1]
set x_band [tcl::mathfunc::max {*}[lrange $x_ends 0 [llength $rows_out]-1]]

set x_gate [expr {$x_band + 2.6}]
set x_zero [expr {$x_gate + ($segments - 1) * 0.98}]
set res_x [expr {($x_gate + $x_zero) / 2.0}]
place rppd $res_x $res_y w 0.5 l $length nx $segments bar 0 guard 1
for {set i 0} {$i < $segments - 1} {incr i} {
    set xa [expr {$x_gate + $i * 0.98}]
    set yj [expr {$i % 2 ? $pad_top : $pad_bottom}]
    rect m2 [expr {$xa - 0.18}] [expr {$yj - 0.185}] [expr {$xa + 0.98 + 0.18}] [expr {$yj + 0.185}]
}

# guard ring to the VSS tie above, which is drawn again across the resistor
tap [expr {$nwell_bottom - 1.5}] [expr {$x_zero + 1.0}] psd psc VSS
set guard_top [expr {$res_y + $length / 2.0 + 0.91}]
rect m1 [expr {$res_x - 1.0}] $guard_top [expr {$res_x + 1.0}] $band_top

# PG drop from the lowest bus of the pull-up row
set pull_lanes [lindex $lanes_p end]
set pg_lane [dict get $pull_lanes PG]
bus PG $pg_lane $x_gate
rect m2 [expr {$x_gate - 0.18}] [expr {$pad_top - 0.185}] [expr {$x_gate + 0.18}] [expr {$pad_top + 0.25}]
rect m3 [expr {$x_gate - 0.2}] [expr {$pad_top - 0.2}] [expr {$x_gate + 0.2}] [expr {$pg_lane + 0.2}]
via via2 $x_gate $pad_top
via via2 $x_gate $pg_lane

# MILLER CAPACITOR
# The capacitor stands right of the pull-up and cascode rows, over the empty end of the
# nwell and clear of every device. The bottom plate (Metal5) is DRV and the top plate ZERO.
set cap_half 13.0
set cap_left [expr {max([lindex $x_ends_p end], [lindex $x_ends_p end-1]) + 2.0}]
set cap_x [expr {$cap_left + $cap_half + 0.6}]
set cap_y [expr {$band_top + 0.3 + $cap_half + 0.6}]
if {$cap_y + $cap_half + 0.6 > [tcl::mathfunc::min {*}[dict values [lindex $lanes_p end-2]]]} {
    error "the Miller capacitor reaches the 2u/8u source rows"
}
place cap_cmim $cap_x $cap_y w [expr {2 * $cap_half}] l [expr {2 * $cap_half}]

# ZERO rises from the resistor through a via stack right of the capacitor
set stack_x [expr {$cap_x + $cap_half + 0.6 + 2.0}]
rect m2 [expr {$x_zero - 0.18}] [expr {$pad_top - 0.185}] [expr {$stack_x + 0.2}] [expr {$pad_top + 0.185}]
via via2 $stack_x $pad_top
rect m3 [expr {$stack_x - 0.3}] [expr {$pad_top - 0.3}] [expr {$stack_x + 0.3}] [expr {$cap_y + 0.3}]
rect m4 [expr {$stack_x - 0.3}] [expr {$cap_y - 0.3}] [expr {$stack_x + 0.3}] [expr {$cap_y + 0.3}]
via via3 $stack_x $cap_y
rect m5 [expr {$stack_x - 0.6}] [expr {$cap_y - 0.6}] [expr {$stack_x + 0.6}] [expr {$cap_y + 0.6}]
via via4 $stack_x $cap_y
rect m6 [expr {$cap_x + $cap_half - 0.2}] [expr {$cap_y - 0.9}] [expr {$stack_x + 0.9}] [expr {$cap_y + 0.9}]
via via5 $stack_x $cap_y 0.31

# DRV runs on from the pull-up drains and climbs to the bottom plate left of it
set drv_lane [dict get $pull_lanes DRV]
set drv_x [expr {$cap_left - 1.0}]
bus DRV $drv_lane $drv_x
via via2 $drv_x $drv_lane
rect m3 [expr {$drv_x - 0.3}] [expr {$drv_lane - 0.3}] [expr {$drv_x + 0.3}] [expr {$drv_lane + 0.3}]
via via3 $drv_x $drv_lane
rect m4 [expr {$drv_x - 0.3}] [expr {$drv_lane - 0.3}] [expr {$drv_x + 0.3}] [expr {$drv_lane + 0.3}]
via via4 $drv_x $drv_lane
rect m5 [expr {$drv_x - 0.6}] [expr {$drv_lane - 0.6}] [expr {$cap_left + 1.0}] [expr {$drv_lane + 0.6}]

# TRUNKS AND PORTS
draw_trunks $nets {INP INM DRV IBP PD VDD VSS}

# GDS
# EXTBlock over RNULL, 0.18 um around its poly
set poly_x [expr {0.25 + 0.18}]
set poly_y [expr {$length / 2.0 + 0.43 + 0.18}]
write_gds build/gds/gause_follower.gds [list [expr {$x_gate - $poly_x}] [expr {$res_y - $poly_y}] \
    [expr {$x_zero + $poly_x}] [expr {$res_y + $poly_y}]]
report_block
quit -noprompt
