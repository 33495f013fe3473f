* ------------------------------------------------------------------------------
* fixture.spice : reference current and logic drivers for the benches
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* 100 uA reference on the same supply
* ------------------------------------------------------------------------------
* The diode clamps IREF to VDD, as a real reference does, so a bias that is
* still off cannot pull the mirror gates above the supply. Every bench runs at
* the default iref_dc, and a record moves it with signoff sim --at iref_dc=50u.
.param iref_dc=100u
.subckt reference IREF VDD
Iref   VDD   IREF   dc {iref_dc}
Rpar   VDD   IREF   10meg
Xclamp IREF  VDD    dpantenna l=2u w=2u
.ends reference

* ------------------------------------------------------------------------------
* Ramped reference for start-up, 0 to 100 uA with the 1 us supply ramp
* ------------------------------------------------------------------------------
.subckt reference_ramp IREF VDD
Iref   VDD   IREF   pwl(0 0 1u 100u)
Rpar   VDD   IREF   10meg
Xclamp IREF  VDD    dpantenna l=2u w=2u
.ends reference_ramp

* ------------------------------------------------------------------------------
* Trim code held at zero, each pin low through 200 Ohm as the other logic inputs
* ------------------------------------------------------------------------------
.subckt untrimmed TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TSIGN
Rtrim0 TRIM0 0 200
Rtrim1 TRIM1 0 200
Rtrim2 TRIM2 0 200
Rtrim3 TRIM3 0 200
Rtrim4 TRIM4 0 200
Rtsign TSIGN 0 200
.ends untrimmed
