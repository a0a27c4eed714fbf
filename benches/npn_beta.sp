npn13G2 current gain probe
* ----------------------------------------------------------------------------
* npn_beta.sp    npn13G2 unit current gain at 27 nA
* ----------------------------------------------------------------------------

Icollector  0           collector   27n
Vbase       collector   base        0
XQ          collector   base        0       0       npn13G2 Nx=1

.control
op
let base_current = i(vbase)
let beta = (27n - base_current)/base_current
print beta
.endc

.end
