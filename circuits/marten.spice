* MARTEN top level
.subckt marten VDD VSS CLK PD INP INN VREFP VREFN VCM BIT READY

* control
* The logic takes its clock from a buffer, so that the kit flip-flops see an edge set by their own
* buffer and not by whatever drives the pin.
XCLKIN VDD VSS CLK clock clkin
XSEQ VDD VSS clock PD bias_en hold READY dither0 dither1 sequencer
XCLK VDD VSS clock bias_en p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
XBIAS VDD VSS bias_en ib1 ib2 bias
XVCM VDD VSS VREFP VREFN VCM bias_en tapp tapn vcm

* loop
XRES VDD VSS INP INN VREFP VREFN VCM p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn hold ib1 ib2 x2p x2n resonator
XCMP VDD VSS x2p x2n p2 p2eb BIT bitb hold dither0 dither1 tapp tapn comparator
XDAC VDD VSS BIT bitb p1 dp dn daclatch

* estimated wire loads
Cw_clock clock VSS 30f
Cw_p1 p1 VSS 40f
Cw_p1b p1b VSS 40f
Cw_p1e p1e VSS 20f
Cw_p1eb p1eb VSS 20f
Cw_p2 p2 VSS 40f
Cw_p2b p2b VSS 40f
Cw_p2e p2e VSS 20f
Cw_p2eb p2eb VSS 20f
Cw_dp dp VSS 20f
Cw_dn dn VSS 20f
Cw_hold hold VSS 20f
Cw_ib1 ib1 VSS 10f
Cw_ib2 ib2 VSS 10f
Cw_bit BIT VSS 10f
Cw_dither0 dither0 VSS 10f
Cw_dither1 dither1 VSS 10f
.ends marten
