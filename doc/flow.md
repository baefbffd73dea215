# Logic layout

`rx_core` is placed and routed by the stock OpenROAD flow on sky130hd. One script, `flow/run.py` (`make flow`), runs
the flow into `build/flow/`, times the routed block at the library's slow and fast corners, counts DRC markers and
compares the layout with the netlist. It prints its figures as `name = value` lines and exits non-zero when a step
fails or a report can't be read.

## Flow settings

The design configuration is `flow/config.mk` and the constraints are `flow/constraint.sdc`.

| setting | value |
|---|---|
| platform | sky130hd |
| RTL front end | `read_slang` with `SYNTHESIS` defined, top `rx_core`, `SYNTH_ARGS = -noabc` (the flow maps with its own ABC pass) |
| corners | `slow`: `sky130_fd_sc_hd__ss_100C_1v60`, `fast`: `sky130_fd_sc_hd__ff_n40C_1v95` |
| floorplan | `CORE_UTILIZATION = 40`, `PLACE_DENSITY = 0.60` |
| repair margins | setup 0.05 ns, hold 0.1 ns, `TNS_END_PERCENT = 100` |
| cells left out | `a2111oi_0`, `buf_16`, `clkdlybuf4s15_1`, `clkdlybuf4s18_1`, beside the platform's own list |
| `NUM_CORES` | 2 (`FLOW_CORES` overrides it) |

## Constraints

clk250 is a 4 ns clock on the `clk250` port with 0.1 ns of uncertainty. Every cell and net delay is derated by 5 %,
early and late.

Each DES4 changes `q` on the falling edge of clk250 and holds it for at least 3 ns of every 4, centred on the rising
edge (see the interface description, Deserialiser). The data inputs `des_d0`, `des_d1` and `des_e` therefore get an
input delay of 2.5 ns max and 1.5 ns min against the rising edge at the port, so the registers must sample within
1.5 ns either side of it. The clock tree's own latency counts against that window, because the DES4 launches from
the same net before the tree. The register port (`addr`, `wdata`, `we`) gets 2.0 ns max and 0.2 ns min.

`rst_n` only reaches `rx_reset_sync`. It keeps a bound of one period from the port and no hold check. The outputs all
leave registers, so they get an output delay of 1.0 ns max and 0 min, which leaves the analog and the readout the last
quarter of the cycle.

## Checks

- Timing: OpenROAD reads `6_final.odb`, the flow's OpenRCX SPEF and its final SDC with one Liberty corner loaded, and
  reports the worst setup and hold slack with propagated clocks. The figures are the worse of slow and fast.
- DRC: the flow's own KLayout deck (`make drc`) and Magic's full deck (`drc(full)`, the kit's `sky130A.magicrc`) on
  `6_final.gds`. The figure is the sum of KLayout's markers and Magic's error count.
- LVS: Magic extracts `6_final.gds` with the kit's `sky130A.magicrc`, and Netgen compares it, with the kit's setup
  file, against a powered netlist that OpenROAD writes from `6_final.odb` and the cells' SPICE. The figure counts
  device, net, pin and property mismatches in Netgen's JSON result, and must agree with its final verdict.
- Area is the cell area from `report_design_area` (fillers excluded). Power is OpenSTA's total at the typical library
  (tt, 25 °C, 1.8 V) with its default switching activity, at 250 MHz.

The flow's own `make lvs` is not used, because it fails as installed.

The flow streams the cells from the platform's copy of the sky130_fd_sc_hd GDS, not the kit's. In that copy, Magic's
full deck finds a poly contact with too little poly overlap (licon.8a) in four cells, which the kit's GDS draws
cleanly. KLayout's deck does not check this case. The first routed block used 118 `clkdlybuf4s15_1` and three
`buf_16` as hold and port buffers, so Magic found 242 errors there while KLayout found none. The four cells are now on
the don't-use list, and the flow picks other delay and buffer cells.

## Results

From `signoff sim signoff/rx.toml flow --corner tt`, which ran `flow/run.py` from a clean `build/flow/`. The three
library corners time the same routed block.

| figure | slow | fast | typical | reported |
|---|---|---|---|---|
| setup slack (ns) | −14.566 | −1.994 | −5.616 | −14.566 |
| hold slack (ns) | 0.267 | 0.093 | 0.130 | 0.093 |
| DRC errors, KLayout + Magic | | | | 0 + 0 |
| LVS mismatches | | | | 0 |
| cell area (µm²) | | | | 38 334 |
| power (mW) | 20.5 | 30.2 | 26.3 | 26.3 |

The die is 258.4 µm square and the core 255.8 × 253.0 µm, at 60 % utilisation. Netgen matched 3744 cells and 4011
nets. No slew, capacitance or fanout violation is left at any of the three corners.

![Routed rx_core, metal 1 to 5](plots/layout_logic.png)

*Routed `rx_core`, metal 1 to 5 (`make flow-plot` on the GDS of the run above).*

## Setup is not met

Setup fails at both corners, and the paths are in the RTL, not in the flow. Before placement the worst path at slow
is already 17 ns long, and repair gains little of it. Grouped by the register they end on, the failing endpoints at
slow after routing are:

| block | failing endpoints | worst slack (ns) | worst path |
|---|---|---|---|
| `u_cdr` | 92 | −14.57 | `d1[0]` input register to `step[1]`, 49 cells |
| `u_level` | 16 | −7.61 | `d0[1]` input register to `lev_e[6]`, 33 cells |
| `u_prbs7` | 36 | −6.34 | `d1[0]` input register to `err_count[13]`, 24 cells |
| `u_seq` | 33 | −4.71 | `u_cdr.step[1]` to `elapsed[13]`, 20 cells |
| `u_offset_cal` | 62 | −4.27 | `d0[1]` input register to `result_d0[3]`, 20 cells |
| `u_regs` | 104 | −1.31 | `addr[5]` to `rdata[5]`, 12 cells |

At typical, `u_cdr` (−5.62 ns), `u_level`, `u_prbs7`, `u_seq` and `u_offset_cal` fail, and at fast only `u_cdr`
(19 endpoints, −1.99 ns). The CDR's decision runs in one cycle from the input register through the beat's votes, the
window sum with its bias, the dead-zone compare, the integral and drift sums and their threshold, to `step`. That
chain of about ten adders and compares has to be split over several clk250 cycles in `rx_cdr`, and the level search,
the PRBS7 checker and the offset calibration need their counts and compares registered in the same way. A changed
flow setting doesn't close it: mapping the adders without the platform's full adder cells gave the same slack after
synthesis (−16.92 against −16.96 ns at slow).

Thirty-one outputs also miss at slow (`lev_e`, `status`, `err_count`, `word_clk`, `locked`, `trim_d0[6]`, `trim_d1[6]`, by
up to 0.64 ns). The clock reaches their registers about 1.1 ns after the port, which leaves 1.8 ns for the register
and the port buffer against the 1.0 ns output delay.
