matching: mirror ratios at the op-amp's drain voltages and the input pair's offset
* ---------------------------------------------------------------------------
* matching.sp: mirror ratios and input pair offset
* ---------------------------------------------------------------------------
* Run with signoff sim on the extracted cells, at each corner and temperature
* (--at temp=-40,27,85) for the ratios, and with --samples for the draw.

.options reltol=1e-6 abstol=1e-16 vntol=1e-9
.param vclamp=1.65

* ===========================================================================
* Supplies
* ===========================================================================
VDD   vdd     0       {vdd}
VCL   vclamp  0       {vclamp}

* ===========================================================================
* Input pair
* ===========================================================================
* The plan's 6 uA tail, GB at VCLAMP, and both drains held at the gate of the
* load's diode, where the first stage holds them at zero offset.
ITAIL cs      0       6u
VOS   ga      vclamp  0
EDA   dah     0       gl 0 1
VMA   dah     da      0
EDB   dbh     0       gl 0 1
VMB   dbh     db      0
XPAIR da db ga vclamp cs 0 vdd 0 diff_pair

* ===========================================================================
* Load mirror M3 (diode) and M2 at 3 uA
* ===========================================================================
* M2 drives the gate of the second stage, so its drain is held at the gate
* voltage of a first-cut M4 (5/0.5 um at 4 uA).
ILOAD gl      0       3u
IM4   m4      0       4u
XM4   m4 m4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1
E2    d2h     0       m4 0 1
VM2   d2h     d2      0
XLOAD gl d2 vdd 0 current_mirror_load

* ===========================================================================
* Bias mirror MB : M6 : M5 at 1 uA and at 10 nA
* ===========================================================================
* The tail M6 sinks from the pair's common source and M5 from DRV, which sits
* at VCLAMP at rest.
IB1   vdd     gb1     1u
E6A   d6ah    0       cs 0 1
V6A   d6ah    d6a     0
V5A   d5a     0       {vclamp}
XB1   gb1 d6a d5a 0 current_mirror_bias

IB2   vdd     gb2     10n
E6B   d6bh    0       cs 0 1
V6B   d6bh    d6b     0
V5B   d5b     0       {vclamp}
XB2   gb2 d6b d5b 0 current_mirror_bias

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Ratios against the unit counts
* ---------------------------------------------------------------------------
op
let ratio_d6_1u  = abs(i(v6a)) / 6e-6
let ratio_d5_1u  = abs(i(v5a)) / 4e-6
let ratio_d6_10n = abs(i(v6b)) / 60e-9
let ratio_d5_10n = abs(i(v5b)) / 40e-9
let ratio_d2_3u  = abs(i(vm2)) / 3e-6
let err_d6_1u_pct  = 100 * (ratio_d6_1u - 1)
let err_d5_1u_pct  = 100 * (ratio_d5_1u - 1)
let err_d6_10n_pct = 100 * (ratio_d6_10n - 1)
let err_d5_10n_pct = 100 * (ratio_d5_10n - 1)
let err_d2_3u_pct  = 100 * (ratio_d2_3u - 1)
let v_cs = v(cs)
let v_m2_drain = v(d2)
let v_load_gate = v(gl)
let v_bias_gate_1u = v(gb1)
let v_bias_gate_10n = v(gb2)
print err_d6_1u_pct err_d5_1u_pct err_d6_10n_pct err_d5_10n_pct err_d2_3u_pct
print v_cs v_m2_drain v_load_gate v_bias_gate_1u v_bias_gate_10n

* ---------------------------------------------------------------------------
* gm/Id of each diode, from a 1 % step of its current
* ---------------------------------------------------------------------------
set g1 = "$&v_bias_gate_1u"
set g2 = "$&v_bias_gate_10n"
set g3 = "$&v_load_gate"
alter ib1 dc = 1.01u
alter ib2 dc = 10.1n
alter iload dc = 3.03u
op
let gm_id_bias_1u = ln(1.01) / (v(gb1) - $g1)
let gm_id_bias_10n = ln(1.01) / (v(gb2) - $g2)
let gm_id_load_3u = ln(1.01) / ($g3 - v(gl))
print gm_id_bias_1u gm_id_bias_10n gm_id_load_3u
alter ib1 dc = 1u
alter ib2 dc = 10n
alter iload dc = 3u

* ---------------------------------------------------------------------------
* Pair offset: VGA - VGB at equal drain currents
* ---------------------------------------------------------------------------
dc vos -0.02 0.02 0.0001
let unbalance = i(vma) - i(vmb)
let slope = deriv(unbalance)
meas dc pair_offset_v when unbalance=0 cross=1
meas dc pair_slope find slope when unbalance=0 cross=1
let pair_offset_mv = 1000 * pair_offset_v
let pair_gm_id = pair_slope / 3e-6
print pair_offset_mv pair_gm_id
.endc
.end
