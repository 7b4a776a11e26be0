* ============================================================================
* dco_behav.sp   Behavioural ring oscillator for loop runs
* ============================================================================

.subckt dco_behav en vbp w0 w1 w2 m0 m1 m2 m3 n0 n1 n2 n3
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
+ params: f_wide0=2.6 wide_ratio=1.15 mid_step=0.03 narrow_step=0.010 k_unit=0.125e-3

* The defaults are the typical targets. A split loop run passes f_wide0 and
* k_unit fitted to the transistor DCO at its preset codes.
.param load_mid    = 1023
.param sharpness   = 6

.func lvl(x) {0.5*(1 + tanh(40*(x/vdd - 0.5)))}

* codes
Bwide   wide   vss V = lvl(v(w0)) + 2*lvl(v(w1)) + 4*lvl(v(w2))
Bmid    mid    vss V = lvl(v(m0)) + 2*lvl(v(m1)) + 4*lvl(v(m2)) + 8*lvl(v(m3))
Bnarrow narrow vss V = lvl(v(n0)) + 2*lvl(v(n1)) + 4*lvl(v(n2)) + 8*lvl(v(n3))
Bloads  loads  vss V = 1*lvl(v(f0)) + 2*lvl(v(f1)) + 4*lvl(v(f2)) + 8*lvl(v(f3)) + 16*lvl(v(f4)) +
+        2*lvl(v(f5)) + 4*lvl(v(f6)) + 8*lvl(v(f7)) + 16*lvl(v(f8)) + 32*lvl(v(f9)) +
+        4*lvl(v(f10)) + 8*lvl(v(f11)) + 16*lvl(v(f12)) + 32*lvl(v(f13)) + 64*lvl(v(f14)) +
+        8*lvl(v(f15)) + 16*lvl(v(f16)) + 32*lvl(v(f17)) + 64*lvl(v(f18)) + 128*lvl(v(f19)) +
+        16*lvl(v(f20)) + 32*lvl(v(f21)) + 64*lvl(v(f22)) + 128*lvl(v(f23)) + 256*lvl(v(f24)) +
+        32*lvl(v(f25)) + 64*lvl(v(f26)) + 128*lvl(v(f27)) + 256*lvl(v(f28)) + 512*lvl(v(f29)) +
+        1*lvl(v(d0)) + 2*lvl(v(d1)) + 4*lvl(v(d2)) + 8*lvl(v(d3)) + 16*lvl(v(d4)) +
+        1*lvl(v(d5)) + 2*lvl(v(d6)) + 4*lvl(v(d7)) + 8*lvl(v(d8)) + 16*lvl(v(d9)) +
+        1*lvl(v(d10)) + 2*lvl(v(d11)) + 4*lvl(v(d12)) + 8*lvl(v(d13)) + 16*lvl(v(d14))
Brun    run    vss V = lvl(v(en))

* frequency in GHz
Bfreq   freq   vss V = v(run)*(f_wide0*pwr(wide_ratio, v(wide))*(1 + mid_step*(v(mid) - 8))
+        + narrow_step*(v(narrow) - 8) + k_unit*(v(loads) - load_mid))

* phase in cycles: 1 pF integrates 1 mA per GHz
* Cphase and Rphase are exact on purpose: scaling them would scale the frequency.
* The source is held off during the operating point, so the phase starts at 0.
Bphase  vss    phase I = (time > 0 ? 1e-3*v(freq) : 0)
Cphase  phase  vss 1p
Rphase  phase  vss 1e15

* eight phases, p(i) rises i/8 of a period after p0
Bp0     q0     vss V = vdd*0.5*(1 + tanh(sharpness*sin(2*pi*(v(phase) - 0/8))))
Bp1     q1     vss V = vdd*0.5*(1 + tanh(sharpness*sin(2*pi*(v(phase) - 1/8))))
Bp2     q2     vss V = vdd*0.5*(1 + tanh(sharpness*sin(2*pi*(v(phase) - 2/8))))
Bp3     q3     vss V = vdd*0.5*(1 + tanh(sharpness*sin(2*pi*(v(phase) - 3/8))))
Bp4     q4     vss V = vdd*0.5*(1 + tanh(sharpness*sin(2*pi*(v(phase) - 4/8))))
Bp5     q5     vss V = vdd*0.5*(1 + tanh(sharpness*sin(2*pi*(v(phase) - 5/8))))
Bp6     q6     vss V = vdd*0.5*(1 + tanh(sharpness*sin(2*pi*(v(phase) - 6/8))))
Bp7     q7     vss V = vdd*0.5*(1 + tanh(sharpness*sin(2*pi*(v(phase) - 7/8))))

* output resistance of the restoring stage
Rp0     q0     p0  {100*rscale}
Rp1     q1     p1  {100*rscale}
Rp2     q2     p2  {100*rscale}
Rp3     q3     p3  {100*rscale}
Rp4     q4     p4  {100*rscale}
Rp5     q5     p5  {100*rscale}
Rp6     q6     p6  {100*rscale}
Rp7     q7     p7  {100*rscale}

* wire load
Cwp0    p0     vss   {cwire*cscale}
Cwp1    p1     vss   {cwire*cscale}
Cwp2    p2     vss   {cwire*cscale}
Cwp3    p3     vss   {cwire*cscale}
Cwp4    p4     vss   {cwire*cscale}
Cwp5    p5     vss   {cwire*cscale}
Cwp6    p6     vss   {cwire*cscale}
Cwp7    p7     vss   {cwire*cscale}

.ends dco_behav
