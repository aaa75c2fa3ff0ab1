* ==========================================================================
* gain.spice  differential gain at 900 MHz, pins to loaded outputs
* ==========================================================================
* Control lines, included inside .control right after an ac analysis. A
* failed meas leaves dm_900 at 1e30.

let gain_pins_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let dm_900 = 1e30
meas ac dm_900 find gain_pins_db at=900meg
