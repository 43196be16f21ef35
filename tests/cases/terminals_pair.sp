terminal voltage test waves
* a and b swing in antiphase, 1 V and 0.5 V peak, so they lie at most 1.5 V
* apart. c carries a 3 V pulse that ends by 4 ns.
va a 0 sin(0 1 100meg)
vb b 0 sin(0 -0.5 100meg)
vc c 0 pwl(0 0 1n 3 3n 3 4n 0)
r1 a b 1k
r2 b c 1k
r3 a 0 1k
.control
tran 0.1n 50n
set filetype=binary
write terminals.raw
.endc
.end
