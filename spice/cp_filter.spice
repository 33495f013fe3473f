* ------------------------------------------------------------------------------
* cp_filter.spice : second-order passive loop filter
* ------------------------------------------------------------------------------

.subckt cp_filter VCP VSS

* ------------------------------------------------------------------------------
* Zero resistor
* ------------------------------------------------------------------------------
* 10 kOhm: 38.5 sq of rppd at 2 um, wide for matching and low 1/f
XRZ    VCP    nz     VSS   rppd      w=2u     l=77u

* ------------------------------------------------------------------------------
* Integrating capacitor, 20 pF
* ------------------------------------------------------------------------------
* four 57.7 um squares of cmim, bottom plate on VSS
XCI1   nz     VSS          cap_cmim  w=57.7u  l=57.7u
XCI2   nz     VSS          cap_cmim  w=57.7u  l=57.7u
XCI3   nz     VSS          cap_cmim  w=57.7u  l=57.7u
XCI4   nz     VSS          cap_cmim  w=57.7u  l=57.7u

* ------------------------------------------------------------------------------
* Ripple capacitor, 2 pF
* ------------------------------------------------------------------------------
XCS    VCP    VSS          cap_cmim  w=36.5u  l=36.5u

.ends cp_filter
