osc_pm_two_pole: known loops (two-pole, type 2, resonant) read by the phase margin lines of benches/vi_loop.sp and osc_cm.sp
* Ideal transfers (bench elements only). Loops 1 .. 4: lg = A0 / ((1 + s/w1)(1 + s/w2)), A0 = 1000, f1 = 1 kHz and
*   loop 1: f2 = 1 MHz   (phase margin 51.90 deg)
*   loop 2: f2 = 3 MHz   (phase margin 72.44 deg)
*   loop 3: loop 1 with its sign swapped (starts at 180 deg: must not be read as a margin)
*   loop 4: A0 = 0.5 (no unity-gain crossing: must not be read as a margin)
*   loop 5: a live type-2 loop with its zero, as osc_cm's with its integrator off the rail:
*           lg = -(f_u/f)^2 (1/100) (1 + j f/f_z)/(1 + j f/f_p), f_u = 31.62 kHz, f_z = 1 kHz, f_p = 100 kHz
*           (two ideal integrators, 1 mS into 5.033 nF, then a lead-lag): starts at -180 deg
*   loop 6: loop 5 with its sign swapped (starts near 0 deg, yet of type 2: must not be read)
*   loop 7: loop 1's first pole (A0 = 1000, f1 = 1 kHz) and a resonance at f_r = 3 MHz, Q = 4: three
*           unity-gain crossings, the worst margin at the last
* tests/test_osc_pm.py inserts the marked lines of benches/vi_loop.sp where the @pm-...@ lines stand
* and runs the cases in the orders it names in CASES (ngspice -b, no kit needed).
Vin in 0 dc 0 ac 1
Ea1 a1 0 in 0 1000
Ra1 a1 a2 1k
Ca1 a2 0 {1/(6.283185307*1e3*1e3)}
Ea2 a3 0 a2 0 1
Ra2 a3 outa 1k
Ca2 outa 0 {1/(6.283185307*1e3*1e6)}
Eb1 b1 0 in 0 1000
Rb1 b1 b2 1k
Cb1 b2 0 {1/(6.283185307*1e3*1e3)}
Eb2 b3 0 b2 0 1
Rb2 b3 outb 1k
Cb2 outb 0 {1/(6.283185307*1e3*3e6)}
Ed1 d1 0 in 0 0.5
Rd1 d1 outd 1k
Cd1 outd 0 {1/(6.283185307*1e3*1e3)}
Ge1 0 e1 in 0 1m
Ce1 e1 0 5.0329n
Re1 e1 0 1e15
Ge2 0 e2 e1 0 1m
Ce2 e2 0 5.0329n
Re2 e2 0 1e15
Ee3 e3 0 e2 0 1
Re3 e3 oute 99k
Ce3 e3 oute {1/(6.283185307*99e3*1e3)}
Re4 oute 0 1k
Er1 r1 0 a2 0 1
Rr1 r1 r2 {1u*6.283185307*3e6/4}
Lr1 r2 outr 1u
Cr1 outr 0 {1/(1u*(6.283185307*3e6)**2)}
.control
* @pm-init@
foreach case @CASES@
  ac dec 100 10 1g
  if $case = 1
    let lg = v(outa)/v(in)
  end
  if $case = 2
    let lg = v(outb)/v(in)
  end
  if $case = 3
    let lg = -v(outa)/v(in)
  end
  if $case = 4
    let lg = v(outd)/v(in)
  end
  if $case = 5
    let lg = v(oute)/v(in)
  end
  if $case = 6
    let lg = -v(oute)/v(in)
  end
  if $case = 7
    let lg = v(outr)/v(in)
  end
* @pm-block@
end
* @pm-final@
.endc
.end
