* ==========================================================================
* buffer.sp  differential gain of the output buffer alone
* ==========================================================================
* A failed meas leaves its vector as it was, so the gain starts at an
* unreachable 1e30 and is printed only once the meas has replaced it.

.include load.spice

* supply, with the buffer's own current read through Vbuf
Vdd    vdd    0        {vdd}
Vbuf   vdd    vdd_buf  0
Ven    en_s   0        {vdd}
Ren    en_s   en       1k

* sink reference as in lna_bias, a diode of MK0's size fed with MK0's
* current and decoupled by Cb's cap_cmim
Iref   vdd    vbn      dc 100u
XMK0   vbn    vbn      0  0  sg13_lv_nmos w=100u l=0.3u ng=4
XCb    vbn    0        cap_cmim w=30e-6 l=30e-6

* Drains at vdd with a differential drive on top, through about the
* tank's impedance a side. The gain is taken at dp and dn, so the source
* resistance sets only the level there.
Vdp    dp_s   vdd      dc 0 ac 0.5
Vdn    dn_s   vdd      dc 0 ac -0.5
Rdp    dp_s   dp       280
Rdn    dn_s   dn       280

* device under test
Xdut   dp dn outp outn vbn en vdd_buf 0  lna_buffer

.control
set num_threads=1

* operating point window, with the supply current split over two followers
op
let i_follower_ma = 1000*i(vbuf)/2
let vbn_op = v(vbn)
let outp_op = v(outp)
let outn_op = v(outn)
let out_split_mv = 1000*abs(v(outp) - v(outn))
print i_follower_ma vbn_op outp_op outn_op out_split_mv
set bias_ok = 0
if (i_follower_ma > 0.5) & (i_follower_ma < 1.4) & (out_split_mv < 5)
  if (vbn_op > 0.2) & (vbn_op < 0.6) & (outp_op > 0.3) & (outp_op < v(vdd) - 0.3)
    set bias_ok = 1
  end
end

* differential gain at 900 MHz
save outp outn dp dn
ac lin 3 890meg 910meg
let gain = db((v(outp) - v(outn)) / (v(dp) - v(dn)))
let gain_at = 1e30
meas ac gain_at find gain at=900meg

if $bias_ok = 1
  if gain_at < 1e29
    echo "gain_db = $&gain_at"
  else
    echo "gain measure failed: no figure"
  end
else
  echo "operating point outside its window (follower $&i_follower_ma mA, vbn $&vbn_op V): no figure"
end
.endc
.end
