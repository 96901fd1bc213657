* Divider chain from the oscillator's phase: fb rises once every N cycles
.subckt divider phase r0 r1 fb ib_div vdda vss
+ f_nominal=3.2e9 origin=0 delay=0.5n sharpness=70 level=1.2 ib_level=0.7

* N from the ratio bits, 28 + 2 r0 + 4 r1
* Braces in an expression are replaced by their text, so every one is bracketed.
bratio ratio vss v = 28 + 2 * (v(r0) > ({level / 2})) + 4 * (v(r1) > ({level / 2}))

* The phase reaches fb through a matched line as long as the chain's delay,
* so fb follows the ring edge that it counts even while the pump moves the frequency.
edelay line_in vss phase vss 2
rdelay_in line_in line_a 50
tdelay line_a vss line_b vss z0=50 td={delay}
rdelay_out line_b vss 50

bfb drive vss v = ({level / 2}) * (1 + tanh(({sharpness}) * sin(6.283185307 / max(v(ratio), 1) *
+ (({f_nominal}) * (time - ({origin}) - ({delay})) + v(line_b)))))
rfb drive fb 100

* the divide-by-2's bias input, held where its diode holds it
vib ib_div vss {ib_level}
.ends divider
