* ==========================================================================
* core.sp  replica mirror of the LNA core alone, at DC
* ==========================================================================

.include ../spice/coil.spice

* supply, with vcas and both drains held at vdd
Vdd    vdd    0      {vdd}
Vdp    vdd    dp     0
Vdn    vdd    dn     0

* bench current into the replica, diode-connected through M6, and the
* pair's gates on the replica gate
Iref   vdd    bias   dc 100u
Vrep   bias   rd     0

* device under test, each source returned through its Ls
Xdut   bias bias sp sn dp dn vdd 0 bias rd vdd 0  lna_core
Xlsp   sp     0      0   coil l=2.5n
Xlsn   sn     0      0   coil l=2.5n

.control
set num_threads=1
op

* currents, with the replica's own as the reference
let i_replica_ua = 1e6*i(vrep)
let i_dp_ma = 1000*i(vdp)
let i_dn_ma = 1000*i(vdn)
let error_p = 100*abs(i(vdp)/(40*i(vrep)) - 1)
let error_n = 100*abs(i(vdn)/(40*i(vrep)) - 1)
let mirror_error = error_p
if error_n > error_p
  let mirror_error = error_n
end

* operating point window
set bias_ok = 0
if (i_dp_ma > 2) & (i_dp_ma < 6) & (i_dn_ma > 2) & (i_dn_ma < 6)
  if (i_replica_ua > 95) & (i_replica_ua < 105)
    set bias_ok = 1
  end
end

if $bias_ok = 1
  echo "i_replica_ua = $&i_replica_ua"
  echo "i_dp_ma = $&i_dp_ma"
  echo "i_dn_ma = $&i_dn_ma"
  echo "mirror_error_pct = $&mirror_error"
else
  echo "operating point outside its window (replica $&i_replica_ua uA, halves $&i_dp_ma and $&i_dn_ma mA): no figure"
end
.endc
.end
