# Ripple bench: time step and fit window

The first runs of the `ripple` bench at tt (5 mV at 5 MHz, band 3, drawn
leaves of commit db4d2fa) took the 50 ps step of the 500 MHz search and read
8.6 to 8.8 %/V, with 320 to 350 kHz rms left between the periods and the
fit. The same point read 12.89 %/V at 20 ps, 12.93 %/V at 10 ps and
12.94 %/V at 5 ps, and 13.37 %/V at 50 ps with reltol 1e-4. The coarse step
places the crossings of `clk_out` with an error that is not random over a
ripple period, so it reads the deviation about a third low. The ripple run
therefore takes 20 ps, where the rms residual falls to about 25 kHz.

The first `make ripple` sweep ran one ripple period at 0.1 MHz. The run ended
exactly one period after the 20 ns settling time, so the rising edges after
the settling time spanned 9.998 us, and the fit refused a window shorter than
one ripple period. The deck now runs 10 ns past its last ripple period.

The sign-off rows take two ripple periods at 5 MHz, to keep CI within its
time (see the CPU budget note). At tt the 5 MHz figure read 4.83 %/V over
three periods in the sign-off run of commit aabfb64 and 4.92 %/V over two
in the CI run of commit c8d9aee.
