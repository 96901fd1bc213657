* Behavioural stand-in for the output buffer
.subckt outbuf bufp bufn en outp outn ib_buf vdda vddd vss
bon on vss v = v(en,vss) > 0.6 ? 1 : 0
bp outp vss v = v(vdda,vss) - 0.15 + v(on,vss)*(v(bufp,vss) - v(vdda,vss) + 0.15) - (1 - v(on,vss))*0.15
bn outn vss v = v(vdda,vss) - 0.15 + v(on,vss)*(v(bufn,vss) - v(vdda,vss) + 0.15) + (1 - v(on,vss))*0.15
.ends outbuf
