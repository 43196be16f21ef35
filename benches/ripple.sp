cartune supply ripple at 500 MHz
.include spice/cartune.spice
.include benches/fixture.spice
.include sg13g2_stdcell.spice
.include benches/op500_run.spice

* Ripple peak, periods, settling and step (ripple_freq, 5 MHz, is set with the search)
* The search's 50 ps step reads the deviation about a third low, while
* 20 ps agrees with 5 ps within 0.5 %, so the ripple run takes 20 ps.
* The run goes on for a few clock periods past the last ripple period, so
* that the edges after the settling time span whole ripple periods.
.param ripple_peak=5e-3 ripple_periods=2 ripple_settle=20e-9 ripple_step=20e-12 ripple_tail=10e-9
.csparam ripple_volts={ripple_peak}
.csparam settle_time={ripple_settle}
.csparam step_time={ripple_step}
.csparam run_length={ripple_settle + ripple_periods/ripple_freq + ripple_tail}

.control
* Ripple the macro's supply alone, at the band and vct found
set text = "$&const.ripple_volts"
alterparam ripple_amp = $text
reset

* Keep only the clock for the long run
delete all
save v(clk_out)
set tran_step = "$&const.step_time"
set tran_stop = "$&const.run_length"
tran $tran_step $tran_stop

* Read the ripple back from the source
let applied = @vmacro[sin]
let supply_dc = applied[0]
let ripple_amp = applied[1]
let ripple_freq = applied[2]
let ripple_mv = 1e3*ripple_amp
let ripple_mhz = ripple_freq/1e6
print ripple_mv
print ripple_mhz

* Write the ripple and the wave for post-processing
echo "vdd ripple_amp ripple_freq settle" > ripple_setup.txt
echo "$&supply_dc $&ripple_amp $&ripple_freq $&const.settle_time" >> ripple_setup.txt
set wr_singlescale
set wr_vecnames
wrdata ripple_wave.txt v(clk_out)
.endc
.end
