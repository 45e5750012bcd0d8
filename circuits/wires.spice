* Estimated wire loads of the resonator core
* Only benches that simulate the core's schematic include this. The extracted core carries its
* own parasitics, and LVS refuses ideal capacitors inside the drawn block.
.subckt resonator_wires VSS VCM sum1p sum1n sum2p sum2n x1p x1n X2P X2N top1p top1n top2p top2n
+ in1p in1n fb1p fb1n in2p in2n dacp dacn cmc1 cmc2

* summing nodes, with the top plates of Ci1 and Ci2
Cw_sum1p sum1p VSS 13f
Cw_sum1n sum1n VSS 13f
Cw_sum2p sum2p VSS 9f
Cw_sum2n sum2n VSS 9f

* outputs, with the bottom plates of Ci1 and Ci2 and the CMFB sense wiring
Cw_x1p x1p VSS 60f
Cw_x1n x1n VSS 60f
Cw_x2p X2P VSS 40f
Cw_x2n X2N VSS 40f

* shared top plates of Cs1 and Cfb, and of Cs2
Cw_top1p top1p VSS 23f
Cw_top1n top1n VSS 23f
Cw_top2p top2p VSS 9f
Cw_top2n top2n VSS 9f

* bottom plates of Cs1, Cfb and Cs2
Cw_in1p in1p VSS 15f
Cw_in1n in1n VSS 15f
Cw_fb1p fb1p VSS 85f
Cw_fb1n fb1n VSS 85f
Cw_in2p in2p VSS 25f
Cw_in2n in2n VSS 25f

* DAC, reference and CMFB nodes
Cw_dacp dacp VSS 5f
Cw_dacn dacn VSS 5f
Cw_vcm VCM VSS 30f
Cw_cmc1 cmc1 VSS 4f
Cw_cmc2 cmc2 VSS 4f
.ends resonator_wires
