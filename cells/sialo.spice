.include sialo_core.spice
.include sialo_kick.spice
.include sialo_buffer.spice
.include sialo_divider.spice
.include sialo_detector.spice
.include ../spiral/sialo_spiral.spice

.subckt sialo vdd vss iref en code0 code1 code2 outp outn clk_div ready
XCORE outp outn iref trim run code0 code1 code2 vdd vss sialo_core
XSPIRAL outp outn vss sialo_spiral
XKICK outp outn en run kicked vdd vss sialo_kick
XBUFFER outp outn iref run clk vdd vss sialo_buffer
XDIVIDER clk en clk_div run vdd vss sialo_divider
XDETECTOR outp outn iref en run kicked clk_div trim ready vdd vss sialo_detector

* inter-block wires
CWTAPP outp vss 15f
CWTAPN outn vss 15f
CWIREF iref vss 20f
CWRUN run vss 20f
CWCLK clk vss 10f
CWKICKED kicked vss 5f
CWTRIM trim vss 10f
CWCLKDIV clk_div vss 10f
.ends sialo
