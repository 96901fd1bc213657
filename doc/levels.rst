Nets between blocks
===================

Supplies are vdda (1.5 V, analog), vddd (1.2 V, logic) and vss, each +-5%.
Levels below are at the typical corner, mid band and mid DAC code, 3.2 GHz,
from the block benches on the schematics. Currents named "sink" are pulled out
of the named pin by the block that drives it.

Subcircuit ports
----------------

Every block is one file ``circuits/NAME.spice`` holding ``.subckt NAME``
with exactly these ports, in this order.

=========== ==================================================================================
Block       Ports
=========== ==================================================================================
bandgap     pd vbg vdda vss
bias        pd vbg tail0 tail1 tail2 tailr ib_sw ib_amp ib_div ib_buf ib_dac ib_pump vdda vss
ring        tail0 tail1 tail2 vpl b0 b1 b2 b3 b4 ckp ckn bufp bufn vdda vss
replica     tailr vpl ib_sw ib_amp vdda vss
pump        up dn pump_en a0 a1 a2 ib_pump idac_ref tail0 tail1 tail2 tailr vdda vddd vss
dac         d0 d1 d2 d3 d4 d5 d6 d7 ib_dac idac_ref tail0 tail1 tail2 tailr vdda vddd vss
pfd         ref fb rst_n up dn up_first vddd vss
bbpd        ref fb early vddd vss
div2        ckp ckn d2p d2n ib_div vdda vss
cml2cmos    d2p d2n ck vdda vddd vss
prescaler   ck mc pck vddd vss
swallow     pck r0 r1 mc fb vddd vss
outbuf      bufp bufn en outp outn ib_buf vdda vddd vss
=========== ==================================================================================

Net levels
----------

=================== ========= ============================== ======================================
Net                 Domain    DC level and swing             Notes
=================== ========= ============================== ======================================
tail0..2            vdda      0.45 to 0.6 V, 2.0 mA sink     common emitters of each ring stage;
                                                             sinks: bias 1.625 mA, DAC 0.075 to
                                                             0.67 mA (a 32-LSB pedestal), pump
                                                             +-alpha times the sum
tailr               vdda      same as tail0, quarter current replica stage tail, every sink / 4
vpl                 vdda      0.3 to 0.7 V                   PMOS load gates, driven by the replica
ckp/ckn, bufp/bufn  vdda      near vdda-0.1 V, 0.09 to 0.11  ring outputs at speed; the replica
                              V single-ended swing           holds 0.3 V at DC
ib_sw               vdda      ~1.2 V, 100 uA sink            swing reference current into replica
ib_amp, ib_div,     vdda      0.5 to 0.9 V, 50 uA sink each  into a diode-connected PMOS in the
ib_buf                                                       consuming block (ib_buf 0.68 V)
ib_dac, ib_pump     vdda      about vdda-0.7 V, 20 uA and    reference currents of the DAC and
                              33.7 uA sink                   the pump
idac_ref            vdda      1/48 of a DAC tail, sink       lets the pump copy the total tail
                                                             current (bias + DAC)
vbg                 vdda      0.81 V                         bandgap voltage into bias
d2p/d2n             vdda      CML, 0.28 V swing, 1.6 GHz     divide-by-2 output
ck, pck, fb, mc     vddd      0 to vddd                      CMOS, 1.6 GHz, 0.53 to 0.8 GHz, 100 MHz
ref                 vddd      0 to vddd                      100 MHz reference
up, dn, up_first    vddd      0 to vddd                      PFD outputs
early               vddd      0 to vddd                      BBPD decision, 1 when fb led ref
d0..d7, b0..b4,     vddd      0 to vddd, static or 100 MHz   DSM code, band, pump ratio and enable
a0..a2, pump_en,                                             from the logic
r0, r1, en, pd,
rst_n
outp/outn           vdda      CML, 0.3 V single-ended swing  into the next stage
=================== ========= ============================== ======================================
