.include sialo_core.spice
.include sialo_kick.spice
.include sialo_buffer.spice
.include sialo_divider.spice
.include sialo_detector.spice
.include ../spiral/sialo_spiral.spice

.subckt sialo vdd vss iref en code0 code1 code2 range outp outn clk_div ready
XCORE outp outn iref trim run code0_l code1_l code2_l range_l vdd vss sialo_core
XSPIRAL outp outn vss sialo_spiral
XKICK outp outn en run kicked run_late vdd vss sialo_kick
XBUFFER outp outn iref run clk vdd vss sialo_buffer
XDIVIDER clk en code0 code1 code2 range clk_div run code0_l code1_l code2_l range_l vdd vss sialo_divider
XDETECTOR outp outn iref en run kicked clk_div trim ready code0_l code1_l code2_l range_l vdd vss sialo_detector

* inter-block wires
CWTAPP outp vss 15f
CWTAPN outn vss 15f
CWIREF iref vss 20f
CWRUN run vss 20f
CWCLK clk vss 10f
CWKICKED kicked vss 5f
CWTRIM trim vss 10f
CWRUNLATE run_late vss 20f
CWCODE0 code0_l vss 10f
CWCODE1 code1_l vss 10f
CWCODE2 code2_l vss 10f
CWRANGE range_l vss 10f
CWCLKDIV clk_div vss 10f
.ends sialo
