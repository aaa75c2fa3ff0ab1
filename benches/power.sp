* ==========================================================================
* power.sp  supply current across the power modes, no tone
* ==========================================================================
* en rises at 10 ns, low_power rises at 1 us and falls at 3 us, run to
* 5 us. With no tone the time step can stay long. The gates must sit within
* 1 mV of rg at the end of each state, or no waveform is written.

.param en_start=0 t_en=10n code=2
.param t_lp_rise=1u t_lp_fall=3u t_stop=5u
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice

Vsig   sig    0      dc 0
Vcm    cm     0      dc 0
Vlg    lg_s   0      dc 0
Vlp    lp_s   0      pulse(0 {vdd} {t_lp_rise} 1n 1n {t_lp_fall - t_lp_rise - 1n} 1)

.option method=gear reltol=1e-4
.tran 1n {t_stop} 0 2n

.control
set num_threads=1
save vdd vdd#branch low_power xdut.gp xdut.gn xdut.rg xdut.vcas
run

* bias at the end of each state
set bias_ok = 1
foreach at 0.99u 2.99u 4.99u
  meas tran gp_at find v(xdut.gp) at=$at
  meas tran gn_at find v(xdut.gn) at=$at
  meas tran rg_at find v(xdut.rg) at=$at
  meas tran vcas_at find v(xdut.vcas) at=$at
  meas tran vdd_at find v(vdd) at=$at
  let gate_mv = 1000*max(abs(gp_at - rg_at), abs(gn_at - rg_at))
  echo "gates against rg at $at: $&gate_mv mV, vcas $&vcas_at V"
  if (gate_mv > 1) | (vcas_at < vdd_at - 0.05)
    set bias_ok = 0
  end
end

if $bias_ok = 1
  let vlp = v(low_power)
  let idd = -i(vdd)
  set wr_singlescale
  set wr_vecnames
  wrdata power.txt vlp idd
else
  echo "bias outside its window: no figure"
end
.endc
.end
