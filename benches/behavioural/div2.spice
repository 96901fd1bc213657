* Behavioural stand-in for the CML divide-by-2
.subckt div2 ckp ckn d2p d2n ib_div vdda vss
bdiff diff vss v = 0.6 + v(ckp,ckn)
aIn [diff] [dck] beh_in
aT dnq dck NULL NULL dq dnq beh_dff
aOut [dq dnq] [cq cnq] beh_out
bp d2p vss v = v(vdda,vss) - 0.3 + 0.25*v(cq,vss)
bn d2n vss v = v(vdda,vss) - 0.3 + 0.25*v(cnq,vss)
.ends div2
