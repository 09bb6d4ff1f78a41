* th_routes: the wiring between pam4_th's cells, as estimated loads until the macro is drawn.
* Estimates, not extraction: 0.2 fF/um of metal 2 to 3 over the routes of a compact floorplan,
* pins to the buffer 50 um, buffer to the DAC and the core 60 um, clock driver to the switches
* 40 um, core to the output pins and the comparator 80 um, bias rail across the blocks 200 um,
* clock from its pin to the driver and the logic 100 um. Each drawn cell carries its own wiring in
* its extraction; these are only the routes between cells. Every deck that wires the signal path
* instantiates this subcircuit, as pam4_th does.
.subckt th_routes vss inp inn tp tn phi phib outp outn vbp_ref clk
cinp inp vss 10f
cinn inn vss 10f
ctp tp vss 12f
ctn tn vss 12f
cphi phi vss 8f
cphib phib vss 8f
coutp outp vss 16f
coutn outn vss 16f
cvbp vbp_ref vss 40f
cclk clk vss 20f
.ends th_routes
