* ----------------------------------------------------------------------------
* ptat_bias.spice    PTAT reference, start-up, trimmed resistor, bias mirrors
* ----------------------------------------------------------------------------

.subckt ptat_bias {{output_pins}} vdd vss trim0 trim1 trim2 trim3

* PMOS mirror of the PTAT loop, unit devices
{{reference}}

* PTAT pair, 1:8 in unit arrays
* Mfollow drives the bases of the pair from the collector of Q_unit, so no
* base current is taken from Q_unit's branch. With Q_unit as a diode, base
* currents at a beta near 1 (a few pA a unit) held the loop gain at 1 and
* gave a second, nearly dead state at ss. stack, one V_BE and one V_GS up,
* biases the cascode of Q_big and is bounded by the loop at any current.
XQunit      stack       vbe         vss         vss     {{array_unit}}
XMfollow    vdd         stack       vbe         vss     sg13_hv_nmos w=40u l=0.5u ng=1
XQbig       collector   vbe         emitter     vss     {{array_big}}
XMcascode   pgate       stack       collector   vss     sg13_hv_nmos w=10u l=1u ng=1

* trimmed rppd resistor, straight segments
* Each trim bit shorts its segments through an hv NMOS switch when the bit
* is low, so the code adds resistance. The switches sit within 60 mV of
* vss, where their gates see the whole supply.
{{resistor}}

* start-up latch
* C_kick and C_sense set the latch with kick high while the supply comes
* up, so Mkick pulls the mirror gate down. Once stack rises with the loop,
* Moff pulls kick low, the latch flips and every start-up device is off.
XMkick      pgate       kick        vss         vss     sg13_hv_nmos w=1u l=4u ng=1
XMoff       kick        stack       vss         vss     sg13_hv_nmos w=4u l=1u ng=1
XMon        kick        sense       vdd         vdd     sg13_hv_pmos w=1u l=4u ng=1
XMsensep    sense       kick        vdd         vdd     sg13_hv_pmos w=0.5u l=10u ng=1
XMsensen    sense       kick        vss         vss     sg13_hv_nmos w=2u l=1u ng=1
XCkick      vdd         kick        cap_cmim    w=12u l=12u
XCsense     sense       vss         cap_cmim    w=12u l=12u

* bias outputs, unit devices on the mirror gate
{{outputs}}

.ends ptat_bias
