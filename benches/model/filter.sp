walltowall_cp model: loop filter admittance
* ------------------------------------------------------------------------------
* filter.sp : cp_filter driven by 1 V of AC, 1 kHz to 1 GHz
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xfilter     vcp  0  cp_filter
Vcp         vcp  0  dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* 1 kHz sees both capacitors, 10 MHz the zero resistor, 1 GHz the ripple capacitor
ac dec 1 1k 1g
let yre = real(-i(vcp))
let yim = imag(-i(vcp))
wrdata filter.dat yre yim
.endc
.end
