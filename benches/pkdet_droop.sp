pkdet_droop: the compare's delta and offset (TRACK = 0, the scan state) and the held value's drift of either sign, 1 MHz, at the corner given
* For each held amplitude A (80 and 130 mV peak differential, the ends of the output range):
*   CLR for 5.5 us (HOLD cleared to the zero level from the bench's start at 0 V; the logic's
*   CLR lasts two CLK cycles, from a level near it); update (UPD = 1) for 8 periods at A (one
*   update window of the logic); then hold (UPD = 0, TRACK = 0, the scan state) with the sine still at
*   A: droop_aA_mv = HOLD(end) - HOLD(start) over 30 periods, signed, read at the same phase;
*   then FCLR, and the amplitude steps to 0.92 A and ramps to 0.98 A over 30 periods
*   (0.2 % of A a period): the amplitude at which HIT sets is the trip, taken half a crest step
*   back (HIT sets at the first crest over the trip, one crest every half period; the crest
*   before was under it), trip = (1 - delta) A + offset (trip_aA_mv printed). HIT is read from a
*   whole period after FCLR falls, so that both sides' crests were under the trip first.
*   droop_v_per_s = max over both amplitudes of |droop| / 30 us (row: max 0.3 V/s; a leakage is
*   a current, so the rate over 30 us is the rate over a 160 us code step at 100 kHz).
* Two amplitudes give the ratio and the offset: 1 - delta = (trip2 - trip1) / (A2 - A1),
* offset = trip1 - (1 - delta) A1, both at the pins. offset_over_delta = |offset| / (delta x 100 mV).
* A trip outside 0.92 .. 0.98 A (delta outside ~2 .. 8 %) stops the run: pkdet_step's -2.4 % and
* -10 % steps need delta inside that range anyway.
* Inputs: the filter's output model (sine through 20 kohm per side into the 0.5 pF pin load);
* controls through kit buffers with 5 ns edges.

.param f = 1meg
.param a0 = 0.08
.param tper = {1/f}
.param tc0 = 0.5u
.param tc1 = 6u
.param tu0 = 6.5u
.param tu1 = {tu0 + 8*tper}
.param tr = {tu1 + 32*tper}
.param tramp = {30*tper}
.param kr0 = 0.92
.param kr1 = 0.98

VDD vdd 0 {vdd}
IREF vdd iref 5u
xbias vdd 0 iref vbp vh vcm vl bias

* amplitude: A until tr, then kr0 A rising to kr1 A over tramp
Bamp amp 0 V = {a0} * (u({tr} - time) + u(time - {tr}) * ({kr0} + ({kr1} - {kr0}) * min(1, (time - {tr})/{tramp})))
Bp sp 0 V = {vdd}/2 + 0.5 * v(amp) * sin(6.283185307 * {f} * time)
Bn sn 0 V = {vdd}/2 - 0.5 * v(amp) * sin(6.283185307 * {f} * time)
Rsp sp inp 20k
Rsn sn inn 20k
Clp inp 0 0.5p
Cln inn 0 0.5p

* controls: TRACK = 0 throughout; HIT held clear (FCLR = 1) until the ramp starts
Vclr clr_s 0 PWL(0 0 {tc0} 0 {tc0 + 5n} {vdd} {tc1} {vdd} {tc1 + 5n} 0)
Vupd upd_s 0 PWL(0 0 {tu0} 0 {tu0 + 5n} {vdd} {tu1} {vdd} {tu1 + 5n} 0)
Vfclr fclr_s 0 PWL(0 {vdd} {tr + 0.5u} {vdd} {tr + 0.505u} 0)
Vtrk trk_s 0 0
xbc clr_s 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
xbu upd_s 0 0 vdd vdd upd sky130_fd_sc_hd__buf_2
xbf fclr_s 0 0 vdd vdd fclr sky130_fd_sc_hd__buf_2
xbt trk_s 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

xdut vdd 0 inp inn clr track fclr upd hit iref vbp vcm pkdet
xbh hit 0 0 vdd vdd hit_l sky130_fd_sc_hd__buf_2

.save v(hit) v(amp) v(xdut.hold)

.control
set num_threads=1
let av = vector(2)
let av[0] = 0.08
let av[1] = 0.13
* trips at both amplitudes; -1 until measured (a failed read leaves -1, and the run stops)
let trip = vector(2)
let trip[0] = -1
let trip[1] = -1
* |HOLD drift| over the hold window at each amplitude, V/s
let dv = vector(2)
let dv[0] = -1
let dv[1] = -1
* the deck's timing, as vectors for the measure lines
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
  alterparam a0 = $&a
  reset
  tran $&tstep $&tstop uic
  * a run that stopped short may not be judged
  if time[length(time) - 1] lt 0.999*tstop
    echo "pkdet_droop: transient stopped short at $an"
    quit 1
  end
* --- measure: hold droop and trip (begin)
  * droop over the hold window tav .. tbv (whole periods, so the same phase of the sine)
  linearize v(hit) v(amp) v(xdut.hold)
  let ka = floor(tav/tstep + 0.5)
  let kb = floor(tbv/tstep + 0.5)
  let droop = 1000*(v(xdut.hold)[kb] - v(xdut.hold)[ka])
  echo "droop_{$an}_mv = $&droop"
  let dv[i] = abs(droop)*1e-3/(tbv - tav)
  * trip: the amplitude at the first grid point where HIT is high, read from a whole period after
  * FCLR falls (trv + 0.5 us), less half the ramp's rise over half a period (the crest before it
  * was under the trip). HIT low at k0 means both sides' crests (INP's and INN's, half a period
  * apart) were compared under the trip: a comparator offset can leave one side unable to trip on
  * its own crest, and a HIT on the first crest of the other side is a trip at or under the ramp's
  * start, not a reading
  let k0 = floor((trv + 1.5e-6)/tstep)
  let kend = length(time) - 1
  * sentinels in this plot: a missing HIT leaves hmax = -1 and stops the run
  let hmax = -1
  let hfirst = 2
  let hw = v(hit)[$&k0,$&kend]
  let aw = v(amp)[$&k0,$&kend]
  let hmax = vecmax(hw)
  let hfirst = hw[0]
  if hmax lt 0.9
    echo "pkdet_droop: HIT never set in the ramp (or not there) at $an"
    quit 1
  end
  if hfirst gt 0.9
    echo "pkdet_droop: HIT already set at the start of the ramp at $an"
    quit 1
  end
  let n = 0
  while hw[n] lt 0.9
    let n = n + 1
  end
  let trip[i] = aw[n] - 0.25*(kr1 - kr0)*a*tp/trampv
  let trip_mv = 1000*trip[i]
  echo "trip_{$an}_mv = $&trip_mv"
* --- measure: hold droop and trip (end)
  destroy all
  let i = i + 1
end
* --- measure: worst droop and ratio (begin)
* judged droop: the worst over both amplitudes; both must have run
if vecmin(dv) lt 0
  echo "pkdet_droop: a hold was not measured"
  quit 1
end
if vecmin(trip) le 0
  echo "pkdet_droop: a trip was not measured"
  quit 1
end
let droop_vs = vecmax(dv)
echo "droop_v_per_s = $&droop_vs"
let slope = (trip[1] - trip[0])/(av[1] - av[0])
let delta_pct = 100*(1 - slope)
let offset_mv = 1000*(trip[0] - slope*av[0])
* a trip that does not fall below the held value is no delta: no ratio may be judged
if delta_pct le 0
  echo "pkdet_droop: delta not positive ($&delta_pct %)"
  quit 1
end
let ood = abs(offset_mv)/(0.01*delta_pct*100)
echo "delta_pct = $&delta_pct"
echo "offset_mv = $&offset_mv"
echo "offset_over_delta = $&ood"
* --- measure: worst droop and ratio (end)
.endc
.end
