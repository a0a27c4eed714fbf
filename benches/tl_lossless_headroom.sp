tl_lossless headroom at one corner
* ----------------------------------------------------------------------------
* tl_lossless_headroom.sp   Node voltages for the headroom table
* ----------------------------------------------------------------------------

Vsupply vdd 0 {vdd}
Inormal vdd i0 27n
Iinput input 0 27n
Ffeedback 0 input Voutput 1
Xdut input out i0 cap vdd 0 tl_lossless
XCint cap 0 cap_cmim w=60u l=60u
Voutput load out 0
XMload load load vdd vdd sg13_hv_pmos w=20u l=2u
.control
foreach level 0 27n 270n
alter Iinput dc = $level
op
echo "input $level"
let output = i(voutput)
let headroom_i0 = v(vdd)-v(i0)
let loop_top = v(i0)
let vbe6 = v(vdd)-v(xdut.rail)
let vce1 = v(xdut.rail)-v(input)
let vbe2 = v(input)
let vce3 = v(xdut.rail)-v(cap)
let vsg = v(vdd)-v(out)
let vds4 = v(out)-v(xdut.collector4)
let vce4 = v(xdut.collector4)
let vce7 = v(input)
print output headroom_i0 loop_top vbe6 vce1 vbe2 vce3 vsg vds4 vce4 vce7
end
.endc
.end
