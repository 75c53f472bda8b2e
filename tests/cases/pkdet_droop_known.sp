pkdet_droop measure case: a hold capacitor with a known leak and a HIT at a known amplitude
* tests/test_pkdet.py inserts benches/pkdet_droop.sp's measure blocks: 'hold droop and trip' at
* the first marker (inside the loop over the two amplitudes, as in the bench) and 'worst droop
* and ratio' at the second. The timing is the bench's: update ends at 14.5 us, the hold window
* is 15.5 .. 45.5 us, the ramp starts at 46.5 us (0.92 A rising to 0.98 A over 30 us).
* In place of pkdet: a 5 pF hold capacitor fed by a constant current (1 pA on 5 pF = 0.2 V/s;
* positive raises HOLD), and a HIT that rises when the amplitude passes ktr x A + off on the
* bench's own ramp. Known answers: droop = il x 30 us / 5 pF per amplitude (1 pA: 0.006 mV);
* the trip is read half a crest step back, 0.25 x 0.06 A x 1 us / 30 us = 0.0005 A under the
* crossing, so delta_pct = 100 (1 - ktr) + 0.05; offset_mv = 1000 off;
* offset_over_delta = |offset_mv| / delta_pct.
.param vdd=1.8
.param a0=0.08
.param il=1e-12
.param ktr=0.95
.param off=0.001
.param tper = 1u
.param tu1 = {6.5u + 8*tper}
.param tr = {tu1 + 32*tper}
.param tramp = {30*tper}

Bamp amp 0 V = {a0} * (u({tr} - time) + u(time - {tr}) * (0.92 + 0.06 * min(1, (time - {tr})/{tramp})))
xdut amp hit det
.subckt det amp hit
Ch hold 0 5p
Il 0 hold {il}
Rh hold 0 1e15
Bhit hit 0 V = {vdd} * u(v(amp) - ({ktr} * {a0} + {off}))
.ends

.control
set num_threads=1
* leak (A into HOLD) and trip ratio at each amplitude; the test overrides them at the values marker
let ila = 1e-12
let ilb = -1e-12
let ktra = 0.95
let ktrb = 0.95
* @VALUES@
let av = vector(2)
let av[0] = 0.08
let av[1] = 0.13
let ilv = vector(2)
let ilv[0] = ila
let ilv[1] = ilb
let kv = vector(2)
let kv[0] = ktra
let kv[1] = ktrb
* trips at both amplitudes; -1 until measured
let trip = vector(2)
let trip[0] = -1
let trip[1] = -1
let dv = vector(2)
let dv[0] = -1
let dv[1] = -1
* the bench's timing
let tp = 1e-6
let tstep = 2.5e-9
let kr0 = 0.92
let kr1 = 0.98
let tu1v = 6.5e-6 + 8*tp
let tav = tu1v + 1*tp
let tbv = tav + 30*tp
let trv = tu1v + 32*tp
let trampv = 30*tp
let tstop = trv + trampv + 1e-6
set anames = ( "a80" "a130" )
let i = 0
foreach an $anames
  let a = av[i]
  let ilx = ilv[i]
  let kx = kv[i]
  alterparam a0 = $&a
  alterparam il = $&ilx
  alterparam ktr = $&kx
  reset
  tran $&tstep $&tstop uic
* @MEASURE@
  destroy all
  let i = i + 1
end
* @MEASURE2@
.endc
.end
