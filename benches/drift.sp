Ring frequency drift after start, one band and code, pump off

.param band=21 dcode=140 stop=1.5u
.csparam stop_time={stop}
.options method=trap

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd_logic}

* static logic inputs
Vpd pd 0 0
Ven en 0 {vdd_logic}
Vpump_en pump_en 0 0
Vup up 0 0
Vdn dn 0 0
Va0 a0 0 0
Va1 a1 0 {vdd_logic}
Va2 a2 0 {vdd_logic}
Vb0 b0s 0 {vdd_logic*(band%2)}
Vb1 b1s 0 {vdd_logic*(floor(band/2)%2)}
Vb2 b2s 0 {vdd_logic*(floor(band/4)%2)}
Vb3 b3s 0 {vdd_logic*(floor(band/8)%2)}
Vb4 b4s 0 {vdd_logic*(floor(band/16)%2)}
Rb0 b0s b0 100
Rb1 b1s b1 100
Rb2 b2s b2 100
Rb3 b3s b3 100
Rb4 b4s b4 100
Vd0 d0s 0 {vdd_logic*(dcode%2)}
Vd1 d1s 0 {vdd_logic*(floor(dcode/2)%2)}
Vd2 d2s 0 {vdd_logic*(floor(dcode/4)%2)}
Vd3 d3s 0 {vdd_logic*(floor(dcode/8)%2)}
Vd4 d4s 0 {vdd_logic*(floor(dcode/16)%2)}
Vd5 d5s 0 {vdd_logic*(floor(dcode/32)%2)}
Vd6 d6s 0 {vdd_logic*(floor(dcode/64)%2)}
Vd7 d7s 0 {vdd_logic*(floor(dcode/128)%2)}
Rd0 d0s d0 500
Rd1 d1s d1 500
Rd2 d2s d2 500
Rd3 d3s d3 500
Rd4 d4s d4 500
Rd5 d5s d5 500
Rd6 d6s d6 500
Rd7 d7s d7 500

* oscillator with its bias and every tail source
xbandgap pd vbg vdda 0 bandgap
xbias pd vbg tail0 tail1 tail2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda 0 bias
xring tail0 tail1 tail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda 0 ring
xreplica tailr vpl ib_sw ib_amp vdda 0 replica
xpump up dn pump_en a0 a1 a2 ib_pump idac_ref tail0 tail1 tail2 tailr vdda vddd 0 pump
xdac d0 d1 d2 d3 d4 d5 d6 d7 ib_dac idac_ref tail0 tail1 tail2 tailr vdda vddd 0 dac

* next stages
xdiv2 ckp ckn d2p d2n ib_div vdda 0 div2
xcml2cmos d2p d2n ck vdda vddd 0 cml2cmos
xoutbuf bufp bufn en outp outn ib_buf vdda vddd 0 outbuf
Cloadp outp 0 50f
Cloadn outn 0 50f
Rload outp outn 2k

* start-up kick
* The ring starts from its balanced operating point. An initial condition on the
* outputs instead forces the HBT bases a volt above their shunted emitters during
* gmin stepping, and the operating point then failed at the cold corners.
Ikick ckp 0 pulse(0 200u 20p 10p 10p 50p)

.control
set num_threads=1
save v(ckp) v(ckn) v(vpl) v(xbias.gt)
tran 1p $&stop_time 0 6p
wrdata drift.txt v(ckp) v(ckn) v(vpl) v(xbias.gt)
.endc
.end
