tl_splitter headroom at one corner
* ----------------------------------------------------------------------------
* tl_splitter_headroom.sp Node voltages for the headroom table
* ----------------------------------------------------------------------------

Vsupply vdd 0 {vdd}
Isplit vdd isplit 63n
Iinput 0 input 0
Xdut input outp outn isplit vdd 0 tl_splitter
Vpositive loadp outp 0
Vnegative loadn outn 0
XMloadp loadp loadp vdd vdd sg13_hv_pmos w=20u l=2u
XMloadn loadn loadn vdd vdd sg13_hv_pmos w=20u l=2u
.control
foreach level -630n 0 630n
alter Iinput dc = $level
op
echo "input $level"
let headroom_isplit = v(vdd)-v(isplit)
let vbe_stack = v(isplit)
let vsg_n = v(vdd)-v(outn)
let vce3 = v(outn)-v(input)
let vbe4 = v(input)
let vsg_p = v(vdd)-v(outp)
let vds5 = v(outp)-v(xdut.collector5)
let vce5 = v(xdut.collector5)
print headroom_isplit vbe_stack vsg_n vce3 vbe4 vsg_p vds5 vce5
end
.endc
.end
