Replica loop opened at the replica's own load gate, and the PMOS share of its load

.param band=0 dcode=128 up_on=0 dn_on=0
.options method=trap

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd_logic}

* static logic inputs
Vpd pd 0 0
Ven en 0 {vdd_logic}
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
Vd0 d0 0 {vdd_logic*(dcode%2)}
Vd1 d1 0 {vdd_logic*(floor(dcode/2)%2)}
Vd2 d2 0 {vdd_logic*(floor(dcode/4)%2)}
Vd3 d3 0 {vdd_logic*(floor(dcode/8)%2)}
Vd4 d4 0 {vdd_logic*(floor(dcode/16)%2)}
Vd5 d5 0 {vdd_logic*(floor(dcode/32)%2)}
Vd6 d6 0 {vdd_logic*(floor(dcode/64)%2)}
Vd7 d7 0 {vdd_logic*(floor(dcode/128)%2)}

* pump at its greatest alpha, up and dn held static
Va0 a0 0 {vdd_logic}
Va1 a1 0 {vdd_logic}
Va2 a2 0 {vdd_logic}
Vpump_en pump_en 0 {vdd_logic}
Vup up_source 0 {vdd_logic*up_on}
Vdn dn_source 0 {vdd_logic*dn_on}
Rup up_source up 100
Rdn dn_source dn 100

xbandgap pd vbg vdda 0 bandgap

* closed loop, as in the PLL
xbias pd vbg tail0 tail1 tail2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda 0 bias
xdac d0 d1 d2 d3 d4 d5 d6 d7 ib_dac idac_ref tail0 tail1 tail2 tailr vdda vddd 0 dac
xpump up dn pump_en a0 a1 a2 ib_pump idac_ref tail0 tail1 tail2 tailr vdda vddd 0 pump
xring tail0 tail1 tail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda 0 ring
xreplica tailr vpl ib_sw ib_amp vdda 0 replica
xdiv2 ckp ckn d2p d2n ib_div vdda 0 div2
Xconvertp d2p 0 cap_cmim w=3.3u l=3.3u     ; converter input, about 17 fF
Xconvertn d2n 0 cap_cmim w=3.3u l=3.3u
xoutbuf bufp bufn en outp outn ib_buf vdda vddd 0 outbuf
Xloadp outp 0 cap_cmim w=5.77u l=5.77u     ; 50 fF a side and 2k across
Xloadn outn 0 cap_cmim w=5.77u l=5.77u
Xload outp outn 0 rppd w=1u l=7.4u

* opened loop, the same blocks with the replica's own load gate on the break
xopen_bias pd vbg open_tail0 open_tail1 open_tail2 open_tailr open_ib_sw open_ib_amp open_ib_div open_ib_buf open_ib_dac open_ib_pump vdda 0 bias
xopen_dac d0 d1 d2 d3 d4 d5 d6 d7 open_ib_dac open_idac_ref open_tail0 open_tail1 open_tail2 open_tailr vdda vddd 0 dac
xopen_pump up dn pump_en a0 a1 a2 open_ib_pump open_idac_ref open_tail0 open_tail1 open_tail2 open_tailr vdda vddd 0 pump
xopen_ring open_tail0 open_tail1 open_tail2 open_vpl b0 b1 b2 b3 b4 open_ckp open_ckn open_bufp open_bufn vdda 0 ring
xopen_replica open_tailr open_vpl open_gate open_ib_sw open_ib_amp vdda 0 replica_open
xopen_div2 open_ckp open_ckn open_d2p open_d2n open_ib_div vdda 0 div2
Xopen_convertp open_d2p 0 cap_cmim w=3.3u l=3.3u
Xopen_convertn open_d2n 0 cap_cmim w=3.3u l=3.3u
xopen_outbuf open_bufp open_bufn en open_outp open_outn open_ib_buf vdda vddd 0 outbuf
Xopen_loadp open_outp 0 cap_cmim w=5.77u l=5.77u
Xopen_loadn open_outn 0 cap_cmim w=5.77u l=5.77u
Xopen_load open_outp open_outn 0 rppd w=1u l=7.4u

* loop break
* The inductor closes the loop at DC and opens it above 1 kHz, where the capacitor
* drives the replica's load gate from the AC source.
Lbreak open_vpl open_gate 1G
Cbreak open_gate open_drive 1
Vdrive open_drive 0 dc 0 ac 1

* the load gate that vpl no longer drives
* A dummy of the replica's load keeps vpl's capacitance. Its drain follows the swing
* reference, the level the loop holds on the replica's output, and carries no signal,
* so the dummy's gate-drain capacitance counts once instead of with the stage's gain.
Xdummy open_hold open_vpl vdda vdda sg13_lv_pmos w=32u l=0.26u ng=8
Ehold open_hold 0 open_ib_sw 0 1

* the replica with its own load gate as a port
* Every line but Xm0's gate is circuits/replica.spice (tests/test_replica_loop.py).
.subckt replica_open tailr vpl gate ib_sw ib_amp vdda vss
Xq0 rep vdda tailr vss npn13G2 Nx=4 le=0.9u
Xm0 rep gate vdda vdda sg13_lv_pmos w=32u l=0.26u ng=8
Xrp vdda rep vss rppd w=2u l=2.4u
Xr0 vdda ib_sw vss rppd w=2u l=3.1u
Xp0 ib_amp ib_amp sp0 vdda sg13_lv_pmos w=4u l=0.5u ng=2
Xr6 vdda sp0 vss rppd w=0.5u l=10u
Xp1 nbias ib_amp sp1 vdda sg13_lv_pmos w=4u l=0.5u ng=2
Xr7 vdda sp1 vss rppd w=0.5u l=10u
Xn0 nbias nbias vss vss sg13_lv_nmos w=8u l=1u ng=2
Xr5 nbias nfilter vss rppd w=0.5u l=97u
Xc2 nfilter vss cap_cmim w=103u l=103u
Xn1 tail1 nfilter vss vss sg13_lv_nmos w=64u l=1u ng=16
Xn2 tail2 nfilter vss vss sg13_lv_nmos w=32u l=1u ng=8
Xq1 xref ib_sw tail1 vss npn13G2 Nx=4 le=0.9u
Xq2 xrep rep tail1 vss npn13G2 Nx=4 le=0.9u
Xr2 vdda xref vss rppd w=2u l=9u
Xr3 vdda xrep vss rppd w=2u l=9u
Xn3 vpl xrep tail2 vss sg13_hv_nmos w=24u l=0.45u ng=6
Xn4 vdda xref tail2 vss sg13_hv_nmos w=8u l=0.45u ng=2
Xr4 vdda vpl vss rppd w=1u l=22.8u
.ends replica_open

.control
set num_threads=1

* DAC codes 0, 128 and 255, each with the pump off, held up and held down
* Each point prints the replica load's currents at the operating point and writes
* the loop gain, the return at vpl for a unit drive at the gate, with its sign
* turned so that negative feedback reads positive.
let codes = vector(3)
let codes[1] = 128
let codes[2] = 255
let p = 0
while p lt 9
  let code = codes[floor(p/3)]
  let state = p%3
  alterparam dcode = $&code
  alterparam up_on = 0
  alterparam dn_on = 0
  set state_text = off
  if state eq 1
    alterparam up_on = 1
    set state_text = up
  end
  if state eq 2
    alterparam dn_on = 1
    set state_text = dn
  end
  set tag = "code{$&code}_$state_text"
  reset

  op
  let pmos = abs(@n.xreplica.xm0.nsg13_lv_pmos[ids])*1e6
  let rppd = abs(@n.xreplica.xrp.nr1[ibody])*1e6
  let open_pmos = abs(@n.xopen_replica.xm0.nsg13_lv_pmos[ids])*1e6
  let open_rppd = abs(@n.xopen_replica.xrp.nr1[ibody])*1e6
  echo "pmos_ua_{$tag} = $&pmos"
  echo "rppd_ua_{$tag} = $&rppd"
  echo "open_pmos_ua_{$tag} = $&open_pmos"
  echo "open_rppd_ua_{$tag} = $&open_rppd"
  echo "vpl_v_{$tag} = $&v(vpl)"
  echo "open_vpl_v_{$tag} = $&v(open_vpl)"
  setplot const
  destroy all

  ac dec 20 1k 100G
  let loop = -v(open_vpl)/v(open_gate)
  wrdata loop_{$tag}.txt loop
  setplot const
  destroy all
  let p = p + 1
end

* CPU of this ngspice process
shell python3 -c "import os; name = lambda q: open('/proc/%d/comm' % q).read().strip(); parent = lambda q: int(open('/proc/%d/stat' % q).read().split()[3]); p = os.getppid(); p = p if name(p).startswith('ngspice') else parent(p); s = open('/proc/%d/stat' % p).read().split(); print(); print('cpu_minutes', chr(61), '%.2f' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK') / 60))"
.endc
.end
