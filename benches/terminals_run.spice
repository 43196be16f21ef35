* cartune terminal voltages at the point that the search found

* The run keeps every node from 20 ns on, once the kick that starts the ring
* has died away. At 20 ps the largest voltage agrees with a 5 ps run within
* 2 mV at tt.
.control
delete all
save all
reset
tran 20p 45n 20n
set filetype=binary
write terminals.raw
.endc
