# Cell interfaces

Every leaf cell is one `.subckt` in `cells/NAME.spice`, with exactly the ports below, in this order. Buses are
written bit by bit with the index appended (`th15 … th0`, `code6 … code0`, `q3 … q0`), most significant first.
Supplies are `vdd` and `vss`; the bodies of NMOS devices go to `vss`, of PMOS devices to `vdd` unless a comment
says otherwise. Logic levels are 0 and vdd.

| cell | ports |
|---|---|
| `rx_bias` | `vdd vss iref nb_tia nb_s2d nb_la nb_dcoc nb_clk nb_pi` |
| `rx_tia` | `vdd vss in out nb` |
| `rx_s2d` | `vdd vss in cal outp outn nb` |
| `rx_la_stage` | `vdd vss inp inn outp outn nb` |
| `rx_dcoc` | `vdd vss senp senn fbp fbn nb` |
| `rx_slicer` | `vdd vss inp inn clk code6 code5 code4 code3 code2 code1 code0 q qb` (parameter `lsb`, volts) |
| `rx_clkbuf` | `vdd vss ck0 ck90 ck180 ck270 ip in qp qn nb` |
| `rx_pi` | `vdd vss ip in qp qn th15 … th0 pol_i pol_q op on nb` |
| `rx_c2c` | `vdd vss inp inn out` |
| `rx_div2` | `vdd vss clk clkb q qb rst` |
| `rx_des4` | `vdd vss din clk1g ld clk250 q3 q2 q1 q0` |

## Bias

`rx_bias` takes 50 µA into `iref` and gives one NMOS gate voltage per consumer. Each `nb_*` line is the gate of a
diode-connected `nfet_01v8` at a current density of 12.5 µA per µm of width at L = 1 µm, so a tail of N × 50 µA is
`sky130_fd_pr__nfet_01v8 W=4 L=1 m=N` (or any W/L at that density) with its gate on `nb`. A block that needs a
PMOS bias or a cascade makes it from its own `nb`.

## Signal path

| node | level at tt, 60 µA average | sense |
|---|---|---|
| TIA `in` | set by the TIA (CG source) | photocurrent flows into `in` |
| TIA `out` | 0.8 to 1.3 V | rises with photocurrent, Z_T ≥ 2 kΩ |
| S2D `outp − outn` | CM suits an NMOS pair (about vdd − 0.3 V) | positive when `in` is above its low-pass copy |
| LA stage | CM in = CM out, so stages cascade | non-inverting, `outp − outn` follows `inp − inn` |
| slicer input | 300 to 400 mVppd at 100 µApp, ≤ 500 mVppd limited | a logic 1 (110 µA) is positive |

`cal = 1` on the S2D moves its tail current from the signal pair (`in` against the low-pass copy) to a copy pair (the copy on both gates), so no signal reaches its outputs. Only bias nodes pass a switch. The DCOC senses the last LA stage and
sinks its correction current from the first LA stage's outputs (`fbp` on stage 1 `outp`, `fbn` on `outn`), so
that a positive output offset pulls `outp` down.

## Slicers

The slicer samples on the rising edge of `clk`; `q` is 1 when `inp − inn > (code − 64) · lsb` (code is offset
binary, code6 the MSB). `q` and `qb` hold through the reset phase (SR latch) until the next decision. Data slicers
use `lsb = 1m`, the error slicer `lsb = 5m`.

## Clocks

Bench clocks `ck0 ck90 ck180 ck270` are 0 ↔ vdd trapezoids at 1 GHz with 50 ps 10–90 % edges through 50 Ω.
`rx_clkbuf` gives I = (`ip`, `in`) from ck0/ck180 and Q = (`qp`, `qn`) from ck90/ck270, near-sinusoidal.

The PI code c (0 … 63) delays the output by c × 15.625 ps after code 0, which is the I phase. The logic decodes
it as follows (k = c mod 16):

| codes | units on Q (`th` high, from th0 up) | pol_i | pol_q | phase |
|---|---|---|---|---|
| 0 … 15 | k | 0 | 0 | I → Q |
| 16 … 31 | 16 − k | 1 | 0 | Q → −I |
| 32 … 47 | k | 1 | 1 | −I → −Q |
| 48 … 63 | 16 − k | 0 | 1 | −Q → I |

`th[j] = 1` steers unit j to the Q side; `pol_i = 1` inverts the I side, `pol_q = 1` the Q side. A step of one
code moves one unit. At codes 0, 16, 32 and 48 one side carries no unit, and its polarity is immaterial there; the
logic flips it in an update of its own at that code, so every update toggles exactly one wire. Every change of
the code, a retry or a register override included, walks one code per clk250 cycle.

`clk_i` is `rx_c2c` on (`op`, `on`) and `clk_ib` is a second `rx_c2c` on (`on`, `op`). The data slicer d0 and
the error slicer sample on `clk_i`, d1 on `clk_ib`. DIV4 is two `rx_div2` in cascade from `clk_i`; it gives
`clk250` and `ld`. `rx_div2` toggles `q` on each rising edge of `clk` (`clkb` its complement) and holds `q` low
while `rst` is high. The lane's `rst` is the power-on reset of the clock path; it is never driven from the logic's
`rst_n`, so clk250 runs while the logic is held in reset.

## Deserialiser

Each `rx_des4` shifts `din` on the rising edge of its own `clk1g`, half a cycle after its slicer's edge (d0 and e
use `clk_ib`, d1 uses `clk_i`), loads the last four bits on that edge when `ld` is high, and changes `q` on the
falling edge of `clk250`. `q0` is the oldest bit. The logic samples `q` on the rising edge of `clk250`. In time
order one beat is d0[0], d1[0], d0[1], d1[1] … d1[3].

## Wire loads

Until a cell is drawn, each of its nets that leaves the cell or runs far inside it carries an estimated wire
load, written as a capacitor to `vss` with the comment `wire load`.

## DIV4 and load timing

DIV4 is two `rx_div2` in cascade, both held by the lane's `rst` (high for the first 2 ns). The lane wires it and the
three `rx_des4` as follows.

| net | driven by | goes to |
|---|---|---|
| `clk_i`, `clk_ib` | C2C | DIV4 stage 1 `clk`, `clkb` |
| `div1` | stage 1 `q` | stage 2 `clk`, and `ld` of the d1 DES4 |
| `div1b` | stage 1 `qb` | stage 2 `clkb` |
| `div2` | stage 2 `q` | `ld` of the d0 and e DES4 |
| `clk250` | stage 2 `qb` | `clk250` of all three DES4 and the logic |

`rx_div2` makes both clock phases from `clk` and leaves `clkb` unconnected inside, so `clkb` is wired only to keep
the port list. `rx_des4` samples `ld` on the falling edge of its own `clk1g` and loads the parallel register on the
next rising edge. Every DIV4 output moves a short delay after a `clk_i` rising edge (one divider for `div1`, two for
`div2`), and that delay grows by about 1.7 times from the fast to the slow corner (`div1` 136 to 280 ps, `div2`
280 to 526 ps after `clk_i`). The wiring keeps every `ld` sample at least 100 ps away from those moves:

- For d0 and e (`clk1g = clk_ib`) the sampling edge is the falling edge of `clk_ib`, which is the next `clk_i`
  rising edge. `div2` therefore has its whole delay as hold and 1 ns minus it as setup.
- For d1 (`clk1g = clk_i`) the sampling edge is the falling edge of `clk_i`, 500 ps after the `clk_i` rising edge.
  Only `div1`, one divider delay, fits before it at the slow corner. `div2` would race it.

`div2` is high for two 1 GHz cycles in four, so the d0 and e registers load twice and the second load is the word.
`div1` is high one cycle in two, so the d1 register loads every 2 ns and holds the word from its second load of the
beat until 2 ns later. Counting from the `clk_i` edge a where `div1` and `div2` both rise:

| time after a (ns) | event |
|---|---|
| 1.5, 2.5 | d0 and e load (`ld` sampled high at 1 and 2) |
| 1, 3 | d1 loads (`ld` sampled high at 0.5 and 2.5) |
| 4 + DIV4 delay | `clk250` falls, `q` of all three DES4 change |
| 6 + DIV4 delay | `clk250` rises, the logic captures `q` |

The word captured at a + 6 ns holds d0 and e from the `clk_i` edges a − 2 … a + 1 and d1 from the `clk_ib` edges
a − 1.5 … a + 1.5, oldest in `q0`, so d1[i] is the sample 500 ps after d0[i]. The first bit of a word reaches the
logic 8 ns plus the DIV4 delay after its slicer edge. `q` changes on the falling edge of `clk250` and is valid for
the whole 4 ns that follows, which centres it on the rising edge.
