Ring phase moved by single pump pulses, against a run without them

.param band=21 dcode=140
.param pulse_on=0 up_leads=1 hold_up=0 hold_dn=0
.param reset_width=150p edge=30p
.param te1=0 te2=20p te3=100p te4=300p te5=1n te6=2n
.param t1=20n t2=30n t3=40n t4=50n t5=60n t6=70n
.options method=trap

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd_logic}

* static logic inputs
Vpd pd 0 0
Ven en 0 {vdd_logic}
Vpump_en pump_en 0 {vdd_logic}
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

* up and dn as the PFD gives them
* The leading output rises at t, the other te later, and both fall together after
* the reset width. Every case has the same breakpoints up to the first pulse, so a
* run matches the run without pulses point for point until then.
Vupp ups 0 pwl(
+ 0 0
+ {t1+(1-up_leads)*te1} 0 {t1+(1-up_leads)*te1+edge} {pulse_on*vdd_logic}
+ {t1+te1+reset_width} {pulse_on*vdd_logic} {t1+te1+reset_width+edge} 0
+ {t2+(1-up_leads)*te2} 0 {t2+(1-up_leads)*te2+edge} {pulse_on*vdd_logic}
+ {t2+te2+reset_width} {pulse_on*vdd_logic} {t2+te2+reset_width+edge} 0
+ {t3+(1-up_leads)*te3} 0 {t3+(1-up_leads)*te3+edge} {pulse_on*vdd_logic}
+ {t3+te3+reset_width} {pulse_on*vdd_logic} {t3+te3+reset_width+edge} 0
+ {t4+(1-up_leads)*te4} 0 {t4+(1-up_leads)*te4+edge} {pulse_on*vdd_logic}
+ {t4+te4+reset_width} {pulse_on*vdd_logic} {t4+te4+reset_width+edge} 0
+ {t5+(1-up_leads)*te5} 0 {t5+(1-up_leads)*te5+edge} {pulse_on*vdd_logic}
+ {t5+te5+reset_width} {pulse_on*vdd_logic} {t5+te5+reset_width+edge} 0
+ {t6+(1-up_leads)*te6} 0 {t6+(1-up_leads)*te6+edge} {pulse_on*vdd_logic}
+ {t6+te6+reset_width} {pulse_on*vdd_logic} {t6+te6+reset_width+edge} 0)
Vdnp dns 0 pwl(
+ 0 0
+ {t1+up_leads*te1} 0 {t1+up_leads*te1+edge} {pulse_on*vdd_logic}
+ {t1+te1+reset_width} {pulse_on*vdd_logic} {t1+te1+reset_width+edge} 0
+ {t2+up_leads*te2} 0 {t2+up_leads*te2+edge} {pulse_on*vdd_logic}
+ {t2+te2+reset_width} {pulse_on*vdd_logic} {t2+te2+reset_width+edge} 0
+ {t3+up_leads*te3} 0 {t3+up_leads*te3+edge} {pulse_on*vdd_logic}
+ {t3+te3+reset_width} {pulse_on*vdd_logic} {t3+te3+reset_width+edge} 0
+ {t4+up_leads*te4} 0 {t4+up_leads*te4+edge} {pulse_on*vdd_logic}
+ {t4+te4+reset_width} {pulse_on*vdd_logic} {t4+te4+reset_width+edge} 0
+ {t5+up_leads*te5} 0 {t5+up_leads*te5+edge} {pulse_on*vdd_logic}
+ {t5+te5+reset_width} {pulse_on*vdd_logic} {t5+te5+reset_width+edge} 0
+ {t6+up_leads*te6} 0 {t6+up_leads*te6+edge} {pulse_on*vdd_logic}
+ {t6+te6+reset_width} {pulse_on*vdd_logic} {t6+te6+reset_width+edge} 0)
Vuph uph ups pwl(0 0 {t1} 0 {t1+edge} {hold_up*vdd_logic})
Vdnh dnh dns pwl(0 0 {t1} 0 {t1+edge} {hold_dn*vdd_logic})
Rup uph upr 50
Rdn dnh dnr 50
xup1 upm upr vddd 0 sg13g2_inv_1
xup2 up upm vddd 0 sg13g2_inv_1
xdn1 dnm dnr vddd 0 sg13g2_inv_1
xdn2 dn dnm vddd 0 sg13g2_inv_1
Cwup up 0 5f
Cwdn dn 0 5f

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
Ikick ckp 0 pulse(0 200u 20p 10p 10p 50p)

.control
set num_threads=1
save v(ckp) v(ckn) v(vpl) v(xpump.ga) v(xpump.gp) v(xdac.gd)

* without pulses
* Every case goes through reset, so that each starts from the same operating point.
reset
tran 1p 82n 0 5p
wrdata pulse_base.txt v(ckp) v(ckn) v(vpl) v(xpump.ga) v(xpump.gp) v(xdac.gd)
destroy all

* up leading, then dn leading
alterparam pulse_on=1
reset
tran 1p 82n 0 5p
wrdata pulse_up.txt v(ckp) v(ckn) v(vpl) v(xpump.ga) v(xpump.gp) v(xdac.gd)
destroy all
alterparam up_leads=0
reset
tran 1p 82n 0 5p
wrdata pulse_dn.txt v(ckp) v(ckn) v(vpl) v(xpump.ga) v(xpump.gp) v(xdac.gd)
destroy all

* up, then dn, held from the first pulse on
alterparam pulse_on=0
alterparam up_leads=1
alterparam hold_up=1
reset
tran 1p 40n 0 5p
wrdata pulse_hold_up.txt v(ckp) v(ckn) v(vpl) v(xpump.ga) v(xpump.gp) v(xdac.gd)
destroy all
alterparam hold_up=0
alterparam hold_dn=1
reset
tran 1p 40n 0 5p
wrdata pulse_hold_dn.txt v(ckp) v(ckn) v(vpl) v(xpump.ga) v(xpump.gp) v(xdac.gd)

* CPU of this ngspice process
shell python3 -c "import os; name = lambda q: open('/proc/%d/comm' % q).read().strip(); parent = lambda q: int(open('/proc/%d/stat' % q).read().split()[3]); p = os.getppid(); p = p if name(p).startswith('ngspice') else parent(p); s = open('/proc/%d/stat' % p).read().split(); print(); print('cpu_minutes', chr(61), '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc
.end
