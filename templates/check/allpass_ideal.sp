* ----------------------------------------------------------------------------
* allpass_ideal.sp    Behavioural all-pass from the tool's values
* ----------------------------------------------------------------------------

* Line of {{delay_s}} s in {{sections}} equal sections. Each integrator is a
* transconductance I_0/(n_F V_T) into its capacitor, so X and Y are the
* voltages on C_r and C_l. Each capacitor is the drawn one plus the device
* capacitance of its node, which the tool counts when it sizes the drawn one,
* and the right one is scaled by I_ol/I_or, because its integrator runs at
* I_or in the core and at gm_s here.

.subckt allpass_section in out

* right integrator, lossy, takes the input
Ginput      0       x       in      0       {{gm_s}}
Gloss       x       0       x       0       {{gm_s}}
Gfeedback   x       0       y       0       {{gm_s}}
Cright      x       0       {{c_right_f}}

* left integrator closes the loop
Gleft       0       y       x       0       {{gm_s}}
Cleft       y       0       {{c_left_f}}

* non-inverting output, in - 2 X
Boutput     out     0       v = v(in) - 2 * v(x)

.ends allpass_section

Vinput      in      0       dc 0 ac 1
{{section_chain}}
Rload       out     0       1g

.control
set wr_singlescale
set wr_vecnames
ac dec 40 20 20k
let re = real(v(out))
let im = imag(v(out))
wrdata ac.txt re im
.endc

.end
