ZEBOC capacitor array alone: each group's weight error from wiring and each side's top-plate capacitance
* What it simulates: zeboc_cdac (signoff gives the extracted layout) with both top plates held at
* 0.9 V and every bottom plate at 0.5 V, each through its own source; 16 small-signal (AC) runs
* at 1 MHz, no transient: 1.4 s of CPU at one thread on the extracted array, tt (ngspice -b on
* the deck that `signoff run signoff/cdac.toml` wrote).
* 1. Each group k (11 .. 0, A, B) in turn: BPk driven with +1 V AC and BNk with -1 V AC, as the
*    complementary switching moves them (architecture, section 1). The AC current into each top
*    plate's source gives the group's effective capacitance on that side:
*    E_P(k) = C(TOPP,BPk) - C(TOPP,BNk) and E_N(k) = C(TOPN,BNk) - C(TOPN,BPk). 14 runs.
* 2. Each top plate in turn driven with 1 V AC, everything else held: Ct_P and Ct_N, the whole
*    capacitance of that top plate in the array (switches and comparator not included). 2 runs.
* The post script (benches/cdac_weights_post.py) takes a side's unit as cu = sum_k E(k) / n with
* n the side's active units (N: 1032 + 64 + 64 = 1160; P: 1159, its half A being 63 units and
* one unit on VSS), so that what every unit carries alike moves no weight, and
* err_k = E(k) / cu - w_k as group k's weight error from wiring, in units, w_k the side's own
* nominal count (architecture, section 2 and F10: at most 0.05 unit).
* The deck prints ct_p_ff and ct_n_ff, and one line "group: k E_P E_N" (fF) for each group; the
* post script prints cu_p_ff, cu_n_ff, ct_cu (Ct / cu, the larger side), err_max_unit (the
* largest |err_k| of both sides) and err_p11 .. err_pb, err_n11 .. err_nb.

XDUT topp topn bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bpa bpb bna bnb 0 zeboc_cdac

VTP topp 0 dc 0.9 ac 0
VTN topn 0 dc 0.9 ac 0
VP11 bp11 0 dc 0.5 ac 0
VP10 bp10 0 dc 0.5 ac 0
VP9 bp9 0 dc 0.5 ac 0
VP8 bp8 0 dc 0.5 ac 0
VP7 bp7 0 dc 0.5 ac 0
VP6 bp6 0 dc 0.5 ac 0
VP5 bp5 0 dc 0.5 ac 0
VP4 bp4 0 dc 0.5 ac 0
VP3 bp3 0 dc 0.5 ac 0
VP2 bp2 0 dc 0.5 ac 0
VP1 bp1 0 dc 0.5 ac 0
VP0 bp0 0 dc 0.5 ac 0
VPA bpa 0 dc 0.5 ac 0
VPB bpb 0 dc 0.5 ac 0
VN11 bn11 0 dc 0.5 ac 0
VN10 bn10 0 dc 0.5 ac 0
VN9 bn9 0 dc 0.5 ac 0
VN8 bn8 0 dc 0.5 ac 0
VN7 bn7 0 dc 0.5 ac 0
VN6 bn6 0 dc 0.5 ac 0
VN5 bn5 0 dc 0.5 ac 0
VN4 bn4 0 dc 0.5 ac 0
VN3 bn3 0 dc 0.5 ac 0
VN2 bn2 0 dc 0.5 ac 0
VN1 bn1 0 dc 0.5 ac 0
VN0 bn0 0 dc 0.5 ac 0
VNA bna 0 dc 0.5 ac 0
VNB bnb 0 dc 0.5 ac 0

.control
set num_threads=1
* 1 MHz; a capacitance in fF from the imaginary part of a holding source's current.

* 1. Each group, both sides at once.
foreach g 11 10 9 8 7 6 5 4 3 2 1 0 a b
  alter vp$g ac = 1
  alter vn$g ac = -1
  ac lin 1 1meg 1meg
  let ep = imag(i(vtp)) / (2 * pi * 1e6) * 1e15
  let en = -imag(i(vtn)) / (2 * pi * 1e6) * 1e15
  echo "group: $g $&ep $&en"
  alter vp$g ac = 0
  alter vn$g ac = 0
end

* 2. Each top plate's whole capacitance.
alter vtp ac = 1
ac lin 1 1meg 1meg
let ctp = abs(imag(i(vtp))) / (2 * pi * 1e6) * 1e15
echo "ct_p_ff = $&ctp"
alter vtp ac = 0
alter vtn ac = 1
ac lin 1 1meg 1meg
let ctn = abs(imag(i(vtn))) / (2 * pi * 1e6) * 1e15
echo "ct_n_ff = $&ctn"
alter vtn ac = 0
.endc
.end
