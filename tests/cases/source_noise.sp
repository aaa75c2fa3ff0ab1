* ==========================================================================
* source_noise.sp  noise temperature of the benches' 100 ohm source
* ==========================================================================
* The test fills in TEMP and SOURCE. The pins are left open, so the
* input-referred noise is that of the two 50 ohm resistors alone.

.temp TEMP
.include SOURCE

Vsig   sig    0      dc 0 ac 1
Vcm    cm     0      dc 0
Rload  inp    inn    1e12

.control
set num_threads=1
noise v(inp,inn) vsig lin 1 900meg 900meg
setplot noise1
let t_kelvin = inoise_spectrum^2/(4*1.380649e-23*100)
echo "t_kelvin = $&t_kelvin"
.endc
.end
