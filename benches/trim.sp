walltowall_cp trim: source currents with a trim code applied
* ------------------------------------------------------------------------------
* trim.sp : source currents over trim code, supply and temperature
* ------------------------------------------------------------------------------
.include fixture.spice

* stage 0 reads the code at the trim point, stage 1 the codes first_code to
* last_code there, stage 2 holds the code over the window, supply and
* temperature, and stage 3 reads the steps of the code at the corner
.param code=0 first_code=0 last_code=0 stage=0

* No plain Newton before gmin stepping, and a short one on each step, save a
* third of a search, whose every operating point starts from nothing
.option noopiter itl2=15

* signed code to pin levels: the magnitude's bits on TRIM0 to TRIM4, TSIGN high
* for a positive code
.func magnitude(x) = {floor(abs(x) + 0.5)}
.func bit(x, k) = {floor(magnitude(x) / pow(2, k)) - 2 * floor(magnitude(x) / pow(2, k + 1))}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xreference  iref vdd                                                reference
Xbias       en   iref vbnc vbp vbpc ibuf rdy vdd 0                  cp_bias
Xcore       iref vbnc vbp vbpc up upb dn dnb vcp vidle upsum dnsum vdd 0  cp_core
Xbuffer     vcp  buffer buffer ibuf en rdy vdd 0                    cp_buffer
Xtrim       t0 t1 t2 t3 t4 ts vbp iref upsum dnsum vdd 0            cp_trim

* ------------------------------------------------------------------------------
* Supply, enable and code
* ------------------------------------------------------------------------------
Vdd         vdd    0  {vdd}
Vstage      stage  0  {stage}
Vfirst      first  0  {first_code}
Vlast       last   0  {last_code}
Vcode       code   0  {code}
Ben         en_s   0  v = v(vdd)
Ren         en_s   en 200
Bt0         t0_s   0  v = v(vdd) * bit(v(code), 0)
Rt0         t0_s   t0 200
Bt1         t1_s   0  v = v(vdd) * bit(v(code), 1)
Rt1         t1_s   t1 200
Bt2         t2_s   0  v = v(vdd) * bit(v(code), 2)
Rt2         t2_s   t2 200
Bt3         t3_s   0  v = v(vdd) * bit(v(code), 3)
Rt3         t3_s   t3 200
Bt4         t4_s   0  v = v(vdd) * bit(v(code), 4)
Rt4         t4_s   t4 200
Bts         ts_s   0  v = v(code) > 0.5 ? v(vdd) : 0
Rts         ts_s   ts 200

* ------------------------------------------------------------------------------
* Steering and VCP
* ------------------------------------------------------------------------------
* UP to VCP; DN to VCP with steer at 1, to the idle branch with steer at 2.
* The idle branch is held at exactly VCP in place of the buffer, so that steer
* at 2 reads both sources, for ICP, in one operating point.
Vsteer      steer  0  1
Bup         up_s   0  v = v(vdd)
Rup         up_s   up 200
Bupb        upb_s  0  v = 0
Rupb        upb_s  upb 200
Bdn         dn_s   0  v = v(vdd) * (2 - v(steer))
Rdn         dn_s   dn 200
Bdnb        dnb_s  0  v = v(vdd) * (v(steer) - 1)
Rdnb        dnb_s  dnb 200

* position 0 is VCP = 0.5 V, 1 is VDD-0.5 V and 0.5 is VDD/2 at any supply
Vposition   position 0  0.5
Bcp         cp_s   0  v = 0.5 + v(position) * (v(vdd) - 1)
Vcp         vcp    cp_s 0
Eidle       idle_s 0  vcp 0 1
Vidle       idle_s vidle 0

.control
option numdgt=10
set wr_singlescale
set wr_vecnames
let stage = @vstage[dc]
let first = @vfirst[dc]
let last = @vlast[dc]

* the trim point is 27 C and 3.3 V at any corner, as at test
if stage < 2.5
  option temp=27
  alter vdd dc=3.3
end

* one code at the trim point: I_UP - I_DN with both to VCP, then each alone
if stage < 0.5
  op
  let inet = i(vcp)
  print inet
  alter vsteer dc=2
  op
  let iup = i(vcp)
  let idn = i(vidle)
  print iup idn
end

* I_UP - I_DN for the codes first_code to last_code at the trim point
if stage > 0.5
  if stage < 1.5
    let index = 0
    while index < last - first + 0.5
      let code = first + index
      set code = $&code
      set slot = $&index
      alter vcode dc=$code
      op
      let inet_{$slot} = i(vcp)
      print inet_{$slot}
      let index = index + 1
    end
  end
end

* I_UP - I_DN held over the window at 3.0 and 3.6 V, each at -40 and 125 C,
* then at VDD/2 at 3.0, 3.3 (the trim point again) and 3.6 V at 27 C, and at -40
* and 125 C at 3.3 V
if stage > 1.5
  if stage < 2.5
    foreach supply 3.0 3.6
      alter vdd dc=$supply
      foreach celsius -40 125
        option temp=$celsius
        dc vposition 0 1 0.05
        let inet = i(vcp)
        wrdata window_{$supply}_{$celsius}.dat inet
      end
    end
    option temp=27
    dc vdd 3.0 3.6 0.3
    let inet_low = i(vcp)[0]
    let inet = i(vcp)[1]
    let inet_high = i(vcp)[2]
    print inet_low inet inet_high
    alter vdd dc=3.3
    dc temp -40 125 165
    let inet_cold = i(vcp)[0]
    let inet_hot = i(vcp)[1]
    print inet_cold inet_hot
  end
end

* steps at the corner: both ends, the least bit and the carry into TRIM4
if stage > 2.5
  foreach code -31 -16 -15 -1 0 1 15 16 31
    alter vcode dc=$code
    op
    let size = abs($code)
    set size = $&size
    set side = up
    if $code < 0
      set side = dn
    end
    let inet_{$side}{$size} = i(vcp)
    print inet_{$side}{$size}
  end
  alter vcode dc=0
  alter vsteer dc=2
  op
  let iup = i(vcp)
  let idn = i(vidle)
  print iup idn
end
.endc
.end
