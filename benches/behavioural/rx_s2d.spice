* Behavioural stand-in: in against its 1 us low-pass copy, gain 1, cal puts the copy on both sides
.subckt rx_s2d vdd vss in cal outp outn nb
Bbuf inb vss V = v(in)
Rlp inb copy 1Meg
Clp copy vss 1p
Bsig sig vss V = v(cal) > v(vdd)/2 ? v(copy) : v(in)
Bdiff d vss V = 1.0 * (v(sig) - v(copy))
Rd d dl 1k
Cd dl vss {1/(2*3.14159*5e9*1k)}
Bp outp vss V = v(vdd) - 0.3 + v(dl)/2
Bn outn vss V = v(vdd) - 0.3 - v(dl)/2
Iload vdd vss 1m
.ends rx_s2d
