# qugdi

qugdi is a library of full-adder cells for the IHP SG13G2 process, generated in Python. It draws
each cell from its CDL schematic and a short plan, so that Gate Diffusion Input (GDI) adders can be
compared with static CMOS, transmission-gate adders and the kit's own gates on cells that are drawn,
extracted and signed off in this process. The design is described in the project's architecture;
the findings of its design review and how each is covered are in `doc/design_review.rst`.

The library now holds one cell.

| cell | function | devices | size |
|---|---|---|---|
| qugdi_fa_cmos28_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | 28, mirror static CMOS, sized carry first | 5.28 x 7.56 um |

Everything the architecture lists and that is not built yet is a row of `signoff/pending`.

## Use

On a fresh machine, two commands set up, build and check everything:

    make          # the Python environment, the cells, their LEF, the extracted netlists, Liberty, Verilog, datasheets and the sampler
    make check    # the same build, the tests (pytest), then the sign-off run

The machine must have the kit under `PDK_ROOT` (the folder that holds `ihp-sg13g2`), `ngspice`,
`signoff` and `openroad` on PATH, OpenROAD-flow-scripts under `FLOW_HOME`, Icarus Verilog
(`iverilog`) for the tests, GNU make, patch and a Python 3.11 or newer with its `venv` module.
`make` stops with a message that names whichever of the kit, ngspice, signoff, ORFS and openroad is
missing. On first use it makes a virtual
environment in `build/venv` and installs into it the pinned packages of `requirements.txt`.

| package | from | used by |
|---|---|---|
| gdstk 1.0.2 | PyPI, by make | drawing the cells |
| klayout 0.30.12 | PyPI, by make | the LEF writer and the tests |
| pytest 9.2.0 | PyPI, by make | the tests |
| matplotlib 3.10.8 | PyPI, by make | the datasheets' plots |
| make, patch, python3-venv | Debian, by `.ci/run` | the build, and sign-off's planted faults |

`make` writes only under `build/`: `build/gds/NAME.gds`, `build/lef/`, `build/extracted/NAME.spice`
(from `signoff extract`), `build/lib/qugdi_CORNER.lib`, `build/verilog/qugdi.v`,
`build/datasheets/` and the routed sampler in `build/blocks/` (section Blocks). The LEF (`lef/qugdi.lef`, `lef/qugdi_site.lef`), the Liberty
(`lib/qugdi_CORNER.lib`) and the Verilog model (`verilog/qugdi.v`) are generated views that are
also committed. `make views` copies them from `build/` to their committed places, and
`make datasheets` copies the datasheets to `doc/datasheets/`. `make check` compares the committed
views with the ones it has just built, so after a change to the sources run `make views` and
`make datasheets` and commit what they changed.

`make datasheets` copies a one-page datasheet for each cell, `doc/datasheets/NAME.rst` with its
plot `NAME.svg`, from `build/datasheets/`, where `make` writes them with `python3 -m qugdi.datasheet`
from the Liberty of each corner, the LEF and the cell's CDL. Each sheet gives the pins, input
capacitance, area, size and devices, and at each corner the slowest and fastest side state of every
arc, the internal energy of each input and the mean leakage at the reference entry of 80 ps and
10 fF, with a plot of delay against load. It quotes the first line of each Liberty, which names the
run that wrote it.

`.ci/run` installs the Debian packages above and runs `make check`. The toggle bench runs in it
(section Toggle bench). Two other benches run apart from it.
`make carry-balance` prints the ripple delays of the extracted 28T cell, and `make pass-levels`
prints the weak levels of GDI pass devices at 0.8 V and 1.2 V.

## Figures

| figure | qugdi_fa_cmos28_1 | run |
|---|---|---|
| area | 39.92 um2 | `make check`, the goal on `qugdi_fa_cmos28_1.area_um2` in `build/signoff/qugdi/report.json` |
| wiring capacitance | 11.75 fF | `make check`, figure wiring_fF (pex) |
| tracks used | 5 of 6 in the carry half, 6 of 6 in the sum half | `make`, the line that `python3 -m qugdi.cell` prints |
| CI to CO, A = 1, B = 0 | 129.2 ps rising, 130.1 ps falling | `make carry-balance` |
| CI to CO, A = 0, B = 1 | 130.2 ps rising, 131.6 ps falling | `make carry-balance` |

Delays, energies, input capacitance and leakage at each corner are in the cell's datasheet,
`doc/datasheets/qugdi_fa_cmos28_1.rst`, from `make lib`.

The 16-bit chains of the toggle bench, typical models, 25 C, beside the kit chain (section Toggle
bench), as `make lowvdd` printed them for this commit. `make toggle` prints the same rows at 1.2 V
and 0.8 V, the spec figures of `make check` are those of qugdi_fa_cmos28_1, and
`benches/kit_chain.toml` holds those of the kit chain.

| supply | state | chain | toggle | L rising | L falling | skew | energy per edge | leakage |
|---|---|---|---|---|---|---|---|---|
| 1.2 V | A = 1, B = 0 | qugdi_fa_cmos28_1 | 2628 MHz | 2028 ps | 2052 ps | 12.4 % | 238 fJ | 2.7 nW |
| 1.2 V | A = 1, B = 0 (lower) | kit | 915 MHz | 1823 ps | 2211 ps | 71.0 % | 287 fJ | 8.2 nW |
| 1.2 V | A = 0, B = 1 (lower) | qugdi_fa_cmos28_1 | 2502 MHz | 2045 ps | 2073 ps | 14.2 % | 243 fJ | 2.8 nW |
| 1.2 V | A = 0, B = 1 | kit | 1090 MHz | 1819 ps | 2152 ps | 72.6 % | 286 fJ | 8.8 nW |
| 0.8 V | A = 1, B = 0 (lower) | qugdi_fa_cmos28_1 | 855 MHz | 6478 ps | 6478 ps | 0.0 % | 105 fJ | 0.87 nW |
| 0.8 V | A = 1, B = 0 (lower) | kit | 361 MHz | 5924 ps | 6747 ps | 59.4 % | 126 fJ | 2.6 nW |
| 0.8 V | A = 0, B = 1 | qugdi_fa_cmos28_1 | 863 MHz | 6557 ps | 6491 ps | 11.5 % | 107 fJ | 0.88 nW |
| 0.8 V | A = 0, B = 1 | kit | 395 MHz | 5827 ps | 6753 ps | 73.2 % | 126 fJ | 2.8 nW |
| 0.6 V | A = 1, B = 0 (lower) | qugdi_fa_cmos28_1 | 213 MHz | 24880 ps | 24560 ps | 13.4 % | 59 fJ | 0.49 nW |
| 0.6 V | A = 1, B = 0 (lower) | kit | 145 MHz | 23310 ps | 24250 ps | 27.0 % | 70 fJ | 1.5 nW |
| 0.6 V | A = 0, B = 1 | qugdi_fa_cmos28_1 | 213 MHz | 25280 ps | 24520 ps | 32.3 % | 59 fJ | 0.50 nW |
| 0.6 V | A = 0, B = 1 | kit | 154 MHz | 22650 ps | 24640 ps | 61.2 % | 70 fJ | 1.6 nW |

The 28T chain toggles 2.73 times as fast as the kit chain at 1.2 V, 2.37 times at 0.8 V and 1.47
times at 0.6 V. Its ripple delays lie within 0.93 to 1.13 times the kit's, its energy per edge is
0.83 to 0.85 times the kit's and its leakage about a third. Its skew meets the architecture's 15 %
in both states at 1.2 V and 0.8 V, with ideal wires and with 2.2 fF a carry net (bench
`toggle_routed`), and misses it at 0.6 V in state a0b1, which no spec row holds. The plan of the
cell gives the sizes tried and why each was chosen. The first drawing, 7.20 um wide with every
device at the rows' widths, toggled at 1839 MHz and 480 MHz in its lower state, with ripple delays
of 2444 to 2502 ps at 1.2 V and 428 to 431 fJ an edge. The cell as first resized, balanced with
ideal wires alone, toggled at 2238 and 847 MHz, and its skew grew to 154 ps at 1.2 V and 548 ps at
0.8 V with 2.2 fF a carry net in the sizing runs that the plan records.

The kit's cells for one full adder, sg13g2_xor2_1 twice and sg13g2_mux2_1, take 47.17 um2 by the
sizes in the kit's LEF (`sg13g2_stdcell.lef`, 3.84 by 3.78 um and 4.80 by 3.78 um), so the 28T cell
is 15 % smaller. The ripple delays are those of the middle adder of three in a chain, extracted,
typical corner, 1.2 V, 25 C, from 50 % of CI to 50 % of CO, with the first CI driven by a 50 ps
ramp (20 to 80 %).

The block chains put the routed 16-bit adders of section Blocks in the same toggle bench, extracted
with the capacitance of their wiring. `make study` prints them beside the cell chains, each figure
with the ratio of block to cell chain and of the chain to the kit's of the same kind, for both
states. The table gives the lower state of each chain from the run of
`signoff run signoff/qugdi_study.toml --only spec,drc,lvs,pex` made for issue 34 on 21 December 2026
on blocks routed with the resized 28T cell (signoff 1.6c, configuration qugdi_study, verdict
PARTIAL, ended 07:08 UTC), printed with `python3 -m qugdi.toggle chains` as `make study` runs it.
The blocks' DRC, LVS and extraction passed there. Their logic was not simulated, since it takes
about an hour a corner, and `make study` was not run whole. The figures of the cell as
first resized are from the run of `make study` made for issue 21 on 20 December 2026.

| supply | chain | toggle | L rising | L falling | energy per edge | leakage | toggle of block over cell |
|---|---|---|---|---|---|---|---|
| 1.2 V | qugdi_fa_cmos28_1, cell chain | 2502 MHz | 2045 ps | 2073 ps | 243 fJ | 2.8 nW | |
| 1.2 V | rca16_cmos28, block chain | 2143 MHz | 2421 ps | 2413 ps | 360 fJ | 171 nW | 0.86 |
| 1.2 V | rca16_cmos28 of the cell as first resized | 1360 MHz | 2370 ps | 2206 ps | 362 fJ | 169 nW | 0.61 |
| 1.2 V | kit, cell chain | 915 MHz | 1823 ps | 2211 ps | 287 fJ | 8.2 nW | |
| 1.2 V | rca16_kit, block chain | 904 MHz | 2018 ps | 2399 ps | 378 fJ | 168 nW | 0.99 |
| 0.8 V | qugdi_fa_cmos28_1, cell chain | 855 MHz | 6478 ps | 6478 ps | 105 fJ | 0.87 nW | |
| 0.8 V | rca16_cmos28, block chain | 697 MHz | 7691 ps | 7680 ps | 159 fJ | 15.7 nW | 0.82 |
| 0.8 V | rca16_cmos28 of the cell as first resized | 435 MHz | 7551 ps | 7003 ps | 160 fJ | 15.6 nW | 0.51 |
| 0.8 V | kit, cell chain | 361 MHz | 5924 ps | 6747 ps | 126 fJ | 2.6 nW | |
| 0.8 V | rca16_kit, block chain | 348 MHz | 6513 ps | 7338 ps | 167 fJ | 16.8 nW | 0.96 |

The cell as first resized had a CO inverter whose rise slowed about twice as fast with load as its
fall, so its block chain's edges lay 7 to 8 % apart, each pulse narrowed on its way down the chain
and the rate fell to 0.61 and 0.51 of the cell chain's. The resized cell's block chain keeps its
edges within 0.3 and 1.0 % of each other at 1.2 V and 0.8 V. Its ripple delays grow by 17 to 19 %
with the wiring, against 9 to 11 % for the kit chain, and its rate falls to 0.86 of the cell
chain's at 1.2 V and 0.82 at 0.8 V. The aim of 0.85 is met at 1.2 V and missed at 0.8 V. The
routed 28T adder toggles 2.37 times as fast as the routed kit adder at 1.2 V and 2.01 times at
0.8 V. Energy per edge grows by about half with the wiring's capacitance. A block chain's leakage
is that of the block's whole supply, which also feeds the platform's decap cells, so it is not the
adders' own.

The cell chain with a capacitor on each carry net between two cells (`--wire`) stands in for that
wiring. The skew share of each state, A = 1, B = 0 first, from `make check` at 2.2 fF (bench
`toggle_routed`) and from the same study run at 0 and 4.4 fF:

| supply | wire a carry net | toggle | skew |
|---|---|---|---|
| 1.2 V | none | 2628 and 2502 MHz | 12.4 and 14.2 % |
| 1.2 V | 2.2 fF | 2238 and 2384 MHz | 1.9 and 0.5 % |
| 1.2 V | 4.4 fF | 1838 and 1904 MHz | 12.7 and 11.9 % |
| 0.8 V | none | 855 and 863 MHz | 0.0 and 11.5 % |
| 0.8 V | 2.2 fF | 735 and 739 MHz | 2.9 and 12.5 % |
| 0.8 V | 4.4 fF | 638 and 639 MHz | 6.1 and 14.2 % |

## Characterisation

`make lib` runs `python3 -m qugdi.characterise` on the netlists that `signoff extract` writes, with
the kit's MOS models, at the corners of `signoff/qugdi.limits.toml`, and writes one Liberty file
for each corner.

| corner | models | VDD | temperature |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 V | 25 C |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C |
| typ_0p80V_25C | mos_tt | 0.80 V | 25 C |

Each run drives one input with a straight ramp from rail to rail while the other inputs hold one
side state, and loads every output with the same capacitance. Delays are taken at 50 % of the
supply and slews from 20 to 80 %, and the ramp lasts the slew divided by 0.6. The Liberty header
states the thresholds and gives the ramp as its `normalized_driver_waveform`, and the runs take
both from the same table of the characteriser, so sign-off simulates the same edge again.

Every single-input transition that moves an output is run on one 5 by 5 grid of input slew and
load, and every timing and energy table is on that grid. One run gives the table of each output
that the transition moves, so the S and CO tables of a transition come together.

| axis | values |
|---|---|
| input slew (ns) | 0.01, 0.08, 0.3, 0.7, 1.6 |
| load (pF) | 0.0005, 0.003, 0.01, 0.03, 0.08 |

Each side state is an arc of its own, with the state as its `when` and `sdf_cond`. The arc without
`when` holds the greatest value of every state at every entry, so that a tool that ignores `when`
sees the slowest state and hold checks can take the per-state arcs. A pin with no side input, as in
a one-input cell, has only the arc without `when`, and no state groups for its timing or energy.

The grid is spaced so that a tool interpolating between its points stays close to ngspice. With
`--centres`, `make lib` also runs the transitions of the 28T cell's CI to CO arc at the typical
corner at the centre of every grid square, and prints the worst miss of an interpolated delay
against ngspice over each state's table and the arc without `when`. The limit is 5 %. The first 5
by 5 tables, with slews of 0.01, 0.08, 0.2, 0.8 and 1.6 ns and loads of 0.0005, 0.005, 0.01, 0.04
and 0.08 pF, missed by 5.96 % at 0.5 ns and 2.75 fF. The present grid misses by at most 3.83 %
(`cell_rise` with `A&!B` at 0.19 ns and 1.75 fF, `make lib` of this commit).
`tests/test_characterise.py` simulates that square's centre again against the committed Liberty.

| figure | how it is measured |
|---|---|
| internal energy | energy from VDD over the run, with the charge that a rising output's load still lacks at the end of the run, less leakage and less C V^2 of the load of each output that rises, in `internal_power` of one output for each state and as the mean of the states without `when` |
| leakage | static power from every source, VDD and the inputs held high, for each input state, and their mean |
| input capacitance | charge drawn from the input's source over the swing, at 0.08 ns and 0.01 pF, the mean of the pin's own transitions of each edge over its side states |

A transition's energy sits in the tables of one output only, the one that its input moves most
often (S in the full adder), so that a power tool that adds the tables of every output that moves
counts it once.

ngspice runs in pipe mode, one process for each table and one run folder for each worker, with as
many workers as `nproc` gives and one thread each. Its step control is tightened (`reltol=1e-5`,
`trtol=1`) so that delays and slews agree within 1 ps with a fixed 0.1 ps step. A run whose
outputs have not settled within 2 % of the rail is run again with a window twice as long, at most
five times, and then stops the characterisation. A missing or garbled netlist and any ngspice
error stop it too, and no Liberty is written. `make lib` prints the tables, runs and minutes.

The run folders lie in the folder that `--work` names, `build/characterise` by default. The
characteriser makes that folder, with its parents, or takes an empty one, and writes its marker
`.qugdi_work` there. Later runs empty only a folder that holds the characteriser's own marker. Any
other folder that is not empty is refused with a message that names it, so that a mistyped path
deletes nothing. The characteriser locks the marker for the whole run, so a second run on the same
folder stops at once with a message and never shares its run folders. The toggle bench treats its
`--work` folder the same way, with a marker of its own. A work folder left by a build from before
the marker has none and is refused until it is deleted, as `make clean` does.

Each cell's `cell_footprint` is the `footprint` of its `function.toml`. Every full adder of the
library has the footprint `fa`, so that a tool which swaps cells of equal footprint, as the ORFS
platform does, may swap one adder for another or for a later drive. The characteriser refuses two
cells of one footprint whose pins or functions differ.

The specify block of `verilog/qugdi.v` gives, for each input and output, the rise and fall delay
(`cell_rise`, `cell_fall`) of the arc without `when` of the typical Liberty at an input slew of
0.08 ns and a load of 0.01 pF, the second slew and the third load of the grid. Since that arc holds
the slowest state, these are the worst delays of the cell at that entry.

## Toggle bench

The toggle bench measures how fast a 16-bit ripple-carry chain of one cell can toggle, and sets it
beside a chain of the kit's gates. `python3 -m qugdi.toggle` builds each chain from extracted
netlists. The cell chain is 16 instances of the cell with CO of each bit joined to CI of the next by
an ideal wire. The kit chain has, for each bit, one sg13g2_xor2_1 for A xor B, a second for S and one
sg13g2_mux2_1 for CO, whose A1 input takes the carry and whose select is A xor B. S is left unloaded,
and CO of the last bit drives one sg13g2_inv_1 on a supply of its own, so that the chain's supply
feeds only the chain. CI of bit 0 is a square wave with 20 ps edges from rail to rail. Every chain
runs twice, with A = 1, B = 0 on every bit (state a1b0) and with A = 0, B = 1 (state a0b1), and the
lower of the two rates is the chain's.

A block chain puts one routed RCA16 (section Blocks), as `signoff extract` writes it with the
capacitance of its wiring, in place of the 16 cells, and the option `--block` names it. The bench
finds the block's ports by name, ci, co, a[i], b[i], s[i], VDD and VSS in either case and in any
order, and drives and loads them as those of a cell chain. ci takes the square wave, co drives the
inverter on its own supply, every a[i] and b[i] holds the state's level and each s[i] is left
unloaded. A block without one of these ports of 16 bits, or with a port that such a chain does not
know, stops the bench with a message that names the port.

The option `--wire` puts a capacitor from each carry net between two cells of a cell chain, c1 to
c15, to VSS, as a stand-in for the wiring of a routed block. It takes a number and its unit, `a`,
`f` or `p` with or without `F` (`2.2f`, `2.2fF`, `0.5p`), and refuses a negative value, a value
without a unit, a bare `F` (which SPICE reads as femto) and anything that is not such a number.
Without it the carry nets have no wire, and a block chain refuses it, since its wiring is extracted.

Each state at one supply runs in one ngspice process with one thread, as follows.

1. The ripple run raises CI of bit 0 once and lowers it once. It gives L, the delay from 50 % of CI
   of bit 0 to 50 % of CO of bit 15 for each edge. Each half of the pulse must last at least twice L,
   and CO of bit 15 must end each half within 2 % of its rail. The first half lasts 6 ns at 1.2 V,
   scaled by (1.2 / VDD) cubed, and a run that misses is taken again with longer halves, at most
   three times. The same run gives the energy per CI edge and the leakage.
2. A chain whose CO of bit 15 does not cross 50 % after each edge of CI gets one bounded run, with
   halves 16 times as long as the first. If CO misses an edge there too, the chain did not ripple.
   It gets a rate of 0 and `rippled = 0`, and its ripple delays, skew shares and energy are left
   out, since the run's charge covers only the bits that switched. A line of the output says which
   edge CO missed and where it ended. A slower chain that follows in the bounded run is run again
   with halves of 2.5 L, as in step 1.
3. The search tries both bounds first, a rate of 1 / (2 L) and one of 8 / L, where L is the greater
   of the two edges. A chain that fails at the low bound gets 0. One that passes at the top bound
   gets the bound and the clipped flag. Otherwise 8 bisection steps follow, and the rate is the
   highest that passed, within a 256th of the span between the bounds.
4. A step at one rate runs for L plus four periods, rounded up to whole periods. It passes when CO
   of bit 15 comes within 10 % of each rail, and crosses half the supply exactly once rising and
   once falling, in every cycle of the input that starts after L plus one period.

A cycle runs from one rising edge of CI of bit 0 to the next. A crossing that falls on a cycle's
boundary, or within a millionth of a period before it, belongs to the cycle that begins there. A
CO that glitches or toggles at twice the input's rate therefore fails, even where it reaches both
rails.

ngspice runs with `reltol=1e-3` and a largest step of a 400th of the half pulse in the ripple run,
and of the lesser of L / 160 and a 40th of the period in a step. Step control alone put L of the
28T chain 430 ps late. With these steps L lies within 0.5 % of a run with a 4 ps step, as a test
holds.

The rate has a second simulation in a plain deck, `benches/toggle_rate.sp`, which drives the same
chain of the extracted 28T cell and takes the greatest and least value of CO of bit 15 over each
judged cycle with ngspice's own `.meas`, at a largest step of 1 ps. `tests/test_toggle_rate.py`
runs the bench at 1.2 V, then the deck in the lower state at 0.95 and at 1.05 times the bench's
rate, and requires the deck's verdict to pass at the first and fail at the second. It does the same
in state a1b0 with 2.2 fF a carry net, which the deck takes as its parameter `wire`, and there also
holds the deck's L of each edge of the first pulse within 0.5 ps of the bench's chain run at the
deck's step, since capacitors on c2 to c16 kept both verdicts and moved those edges by 4 to 5 ps.

In the run of `pytest -s tests/test_toggle_rate.py` made for issue 34 on 21 December 2026, which
took 580 s beside other runs, the bench gave 2502.4 MHz in state a0b1 with no wire load, with L of
2073.0 ps, and 2237.7 MHz in state a1b0 with 2.2 fF a carry net, with L of 2318.2 ps.

| wire | rate | CO of bit 15 in each of the three judged cycles | verdict of the deck |
|---|---|---|---|
| none | 0.95 times, 2377.3 MHz | greatest 1.237 V, least -0.030 V | pass |
| none | 1.05 times, 2627.5 MHz | greatest 1.200 V, least 1.200 V | fail |
| 2.2 fF | 0.95 times, 2125.8 MHz | greatest 1.235 V, least -0.029 V | pass |
| 2.2 fF | 1.05 times, 2349.6 MHz | greatest 0.000 V, least 0.000 V | fail |

With 2.2 fF the deck's L of the first pulse was 2310.0 ps rising and 2306.3 ps falling, and the
bench's chain at the deck's step gave the same values to the 1 fs that the test prints.

The chain passes a pulse whole or not at all, so the rate is a sharp edge. The deck judges the
rails alone and counts no crossings, so it would not catch a chain that glitches. The bench's count
of crossings is held by tests on synthetic waveforms in `tests/test_toggle.py`.

| figure | unit | meaning |
|---|---|---|
| toggle_mhz | MHz | the highest rate that passes |
| clipped | | 1 when the top bound passed |
| rippled | | 1 when CO of bit 15 followed both edges of CI, 0 when the chain did not ripple |
| ripple_rise_ps, ripple_fall_ps | ps | L of the rising and the falling edge |
| skew_pct | % | L of the two edges apart, as a share of the half period at the state's own rate; absent at a rate of 0 |
| energy_fj | fJ | energy from the chain's supply per CI edge, less leakage, from the ripple run, whose rate lies below 1 / (4 L) |
| leakage_nw | nW | power from the chain's supply at the operating points with CI of bit 0 low and high, their mean |

Each figure is printed with the suffix of its state, `_a1b0` or `_a0b1`, and bare for the state with
the lower rate, which a line of the output names. `skew_pct_greatest` is the greater skew share of
the two states.

A run that ngspice stops with an error, a waveform that is missing or ends early, a netlist without
one of the chain's cells, and a CI of bit 0 that does not cross 50 % make the bench exit with 1, and
sign-off then fails its rows. A chain that did not ripple exits with 0. Its `[[bench]]` lists the
figures that it leaves out in `may_fail`. Sign-off fails a binding row whose figure is missing and
prints a stretch row's as not measured, so the fastest chain's rows fail on such a chain and a study
row of a rival reads 0.

### Where it runs

| command | chains | supplies |
|---|---|---|
| `make check` | qugdi_fa_cmos28_1, the library's fastest cell chain, as bench `toggle` of `signoff/qugdi.toml`, and again with 2.2 fF a carry net as bench `toggle_routed` | typ_1p20V_25C and typ_0p80V_25C |
| `make study` | the kit chain, the cell chain of qugdi_fa_cmos28_1 with ideal wires and with 4.4 fF a carry net, and the block chains of rca16_cmos28 and rca16_kit, as benches `kit_toggle`, `cmos28_toggle`, `cmos28_toggle_wire4p4`, `rca16_cmos28_toggle` and `rca16_kit_toggle` of `signoff/qugdi_study.toml` | typ_1p20V_25C and typ_0p80V_25C |
| `make toggle` | qugdi_fa_cmos28_1 and the kit chain, printed as a table with ratios | 1.2 V and 0.8 V, typical, 25 C |
| `make lowvdd` | as `make toggle` | 1.2 V, 0.8 V and 0.6 V |

In sign-off the bench reads the kit chain's figures at its corner from `benches/kit_chain.toml` and
prints each beside its own as `kit_NAME`, with the ratio as `ratio_NAME`. `make study` writes that
file with `python3 -m qugdi.toggle record` from the study run's `spec/values.csv`, and its first
lines name that run. The kit chain runs only there, as the design review's finding 11 asks, since
in CI it would about double the bench's minutes. The spec rows of `signoff/qugdi.limits.toml` name
their cell, qugdi_fa_cmos28_1, so that they judge that chain whatever else the bench runs. Another
chain enters CI only as a bench of its own name, with its rows in `signoff/qugdi.toml`. The rows
hold the lower toggle rate, both states' delays, skew shares and energies at each of the two corners, and record
the kit's figures as stretch rows. The balance rows (`balance_1p2`, `balance_0p8`) hold the
architecture's limit of 15 % on the greater skew share of the two states, and the skew row of each
state holds the same limit.

The rows of `toggle_routed` hold the same limit of 15 % on the skew share of each state with 2.2 fF
of wire on each carry net, the mean wire outside the cells on the carry nets of the routed
rca16_cmos28, and hold its lower rate at each supply to at least 95 % of the rate that the resized
cell reached there (section Figures). The chain at 4.4 fF, twice that mean and about the mean under
worst-case coupling, is a study figure and binds nothing. Each of these rows names its cell.

Each state at one supply takes 11 runs. `.ci/run` prints the runs and minutes of each bench run
after the stage minutes. In the clean-clone run of `.ci/run` held to 2 cores with `taskset` made for
issue 34 on 21 December 2026, the bench `toggle` took 4.5 minutes at 1.2 V and 4.9 at 0.8 V and
`toggle_routed` 5.0 and 5.1, side by side, within 11.3 minutes of sign-off and 25.4 in all
(install 0.1, Liberty 1.6, sampler 3.6 and pytest 8.3 minutes).

## Blocks

The library is placed and routed in blocks as a user of it would, by OpenROAD-flow-scripts (ORFS)
with its ihp-sg13g2 platform. `python3 -m qugdi.blocks` writes each block's gate-level netlist,
which ORFS takes as `SYNTH_NETLIST_FILES`, so that synthesis does not restructure it. Each block has
a `config.mk` and an SDC in `blocks/NAME/`.

| block | netlist | built by |
|---|---|---|
| sampler | every row cell of `signoff/qugdi.toml` ten times between sg13g2_dfrbpq_1 flops on one clock | `make`, and so `make check` and CI |
| rca16_cmos28 | 16 qugdi_fa_cmos28_1 with CO of bit i on CI of bit i + 1 | `make blocks` and `make study` |
| rca16_kit | for each bit sg13g2_xor2_1 twice and sg13g2_mux2_1, the carry on A1 selected by a ^ b | `make blocks` and `make study` |

The sampler's input flops form one shift chain from the port `d`, each output flop drives a port of
its own, and the copies of an adder ripple CO into the next CI, so that no cell is dead logic to the
flow. It keeps the platform's port buffers and is the `[routed]` entry of `signoff/qugdi.toml` and
of `signoff/qugdi_study.toml`. The two 16-bit ripple-carry adders (RCA16) have the ports a[15:0],
b[15:0], ci, s[15:0] and co and no register. They keep their ports unbuffered
(`DONT_BUFFER_PORTS = 1`), so that ci and co are the first CI and the last CO, and their SDC times
the ports against a virtual clock of 5 ns with input and output delays of a fifth of it.

Each block runs ORFS with `WORK_HOME` at `build/blocks/work/NAME`, as many cores as `nproc` gives
and `OR_SEED = 1`, and nothing is written under `FLOW_HOME`. The build copies `6_final.odb`,
`6_final.gds`, `6_final.spef`, `6_final.sdc`, `6_final.v` and the metrics files `6_report.json` and
`5_2_route.json` to `build/blocks/NAME/`. ORFS links a netlist whose cells have no Liberty, routes
it and exits 0 with one warning, so the build stops after the floorplan and checks the logs of the
synthesis and floorplan steps with `python3 -m qugdi.blocks guard`. It fails when a line says "no
liberty cell", or when either log lacks the `read_liberty` of `build/lib/qugdi_typ_1p20V_25C.lib`.
This ORFS writes the warning as "LEF master NAME has no liberty cell" (ORD-2011) in the synthesis
step's log, where it links the netlist. Other versions write "has signal pins but no liberty cell"
in the floorplan log, and the guard matches both.

The platform's power grid has Metal1 followpins and TopMetal1 and TopMetal2 straps with via stacks
down to them, and the cells keep Metal2 off all three rails. Its straps need a core of about 54 um a
side, and `pdn.tcl` stops with PDN-0185 below that. The sampler reaches it at `CORE_UTILIZATION 50`
because it holds ten copies of each cell. A 16-bit adder holds 640 to 760 um2 of cells, whose core
at 50 % is 36 to 39 um a side. The RCA16 blocks therefore share one fixed core of 61 by 61 um
(`CORE_AREA = 17.5 17.5 78.5 78.5`), which ORFS snaps to 3429 um2, and their utilisation is what
their cells give. The platform's fillers close every gap beside our cells, and the kit has no tap
cell.

### The routed check

`make check` signs the sampler off with sign-off's routed check, which compares the cells of the
block with the cells as now drawn and runs the kit's DRC and LVS on the block. ORFS leaves the decap
and filler cells out of `6_final.v`. Sign-off's routed LVS does not read that netlist. It writes the
block as DEF from `6_final.odb`, whose components include them, and takes each kit cell's netlist,
so the decap devices, a gate-tied NMOS and PMOS between the rails, stand in both netlists. The
fillers hold no device.

### The adders in the study

`make study` signs off each RCA16 as a block, a `[[cell]]` with `row = false` in
`signoff/qugdi_study.toml`, so that sign-off's drc, lvs, pex and logic judge the routed adder and
`signoff extract` gives its netlist with the capacitance of its wiring. Its layout is
`build/blocks/NAME/6_final.gds`. Its schematic is written from its netlist and never from its
layout. Because the decaps hold devices and `6_final.v` leaves them out, `blocks/netlist.tcl` first
writes `build/blocks/NAME/instances.v` from `6_final.odb` with every instance and its supply pins.
`python3 -m qugdi.schematic` then writes `build/blocks/NAME/NAME.cdl`, one subcircuit whose
instances take their pins in the order of their cell's CDL, the kit's `sg13g2_stdcell.cdl` or
`cells/NAME/NAME.cdl`. Sign-off finds the cells' own subcircuits in the kit and in the library.

The writer stops with the file and line on a cell that no CDL gives, a pin left open, connected
twice or missing from the cell's CDL, a net that is not declared or that reaches no instance, and
anything but ports, wires and instances, such as `assign`, a constant or a parameter.

The block's Verilog model for logic is its `6_final.v` with the models of its cells, `verilog/qugdi.v`
or the kit's `sg13g2_stdcell.v` and `sg13g2_udp.v`. Sign-off's logic check drives a sample of 300
vectors of its 33 inputs at every corner of the study. Each vector lasts `step_ns = 12`, half again
the slower ripple of the block chain through 16 bits at 0.8 V, the slowest corner (7.8 ns for
rca16_cmos28 and 7.4 ns for rca16_kit, section Toggle bench). One such transient took about 56
minutes on this machine, past sign-off's 30-minute time-out for a logic run, so the study
configuration sets `patience = 3`, which triples every time-out of that configuration.

### Figures

`make blocks` builds the sampler and both RCA16 blocks and prints their figures, which it also
writes to `build/blocks/figures.json`. Core area and utilisation come from ORFS's final report, the
DRC count and wirelength from its detailed router. The delays come from OpenSTA
(`blocks/delays.tcl`) on `6_final.odb` with the block's SPEF and the typical Liberty of the kit
under `PDK_ROOT` and of this library. Each is the worst path between the two ports for one edge at
the first, with the ports' own delays taken off, and the figure of a pair is the slower edge.

| figure | rca16_cmos28 | rca16_kit |
|---|---|---|
| core area | 3429 um2 | 3429 um2 |
| utilisation | 18.6 % | 22.0 % |
| router DRC count | 0 | 0 |
| wirelength | 2282 um | 1744 um |
| ci to co, rising / falling | 2.240 / 2.391 ns | 1.922 / 2.244 ns |
| a[0] to s[15], rising / falling | 2.509 / 2.754 ns | 2.455 / 2.442 ns |
| ORFS minutes on 8 cores | 1.9 | 1.5 |

These are from the blocks routed for issue 34 on 21 December 2026 with the resized 28T cell, on 8
cores, and `python3 -m qugdi.blocks figures` as `make blocks` runs it. The sampler was not routed
again in that run. The run of issue 20 gave the same figures on 4 and on 8 cores. The 28T adder's
carry is 7 % slower through the block than the kit adder's in STA, and its sum path 12 % slower,
though its cell chain toggles over twice as fast (section Toggle bench).
The ripple delay of a chain and its toggle rate are different figures (section Toggle bench).
The platform's own copy of the kit's typical Liberty, which ORFS reads, is an older revision than
the kit's and gives 2.184 ns for the kit adder's ci to co.

`tests/test_blocks.py` holds the STA against two hand calculations on the sampler that `make`
builds. Liberty's CI to CO tables summed over eight bits with the slew carried on, at CI's
capacitance plus each net's capacitance from the SPEF, agree with OpenSTA within 8 %. A to CO of one
adder, whose edges differ by a quarter, agrees within 5 % for each edge, so that swapped edges fail.

### Using the library in an ORFS design

A design for the ihp-sg13g2 platform takes the library with five variables in its `config.mk`. The
site LEF comes first, because the cells' LEF names its site. The GDS is not committed, so `make`
must have written it.

    export ADDITIONAL_LEFS = $(QUGDI)/lef/qugdi_site.lef $(QUGDI)/lef/qugdi.lef
    export ADDITIONAL_GDS = $(QUGDI)/build/gds/qugdi_fa_cmos28_1.gds
    export ADDITIONAL_SITES = qugdi_dh
    export ADDITIONAL_TYP_LIBS = $(QUGDI)/lib/qugdi_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS = $(QUGDI)/lib/qugdi_slow_1p08V_125C.lib

The platform never reads `ADDITIONAL_LIBS`. The cells are instantiated by name in a gate-level
netlist given as `SYNTH_NETLIST_FILES`, since no synthesis script maps onto them yet. Keep
`CORE_UTILIZATION` at 70 or below: above that, global placement underestimates the density of
double-height cells and detailed placement fails with DPL-0036. A block smaller than about 1,500
um2 of cells needs a fixed `CORE_AREA` for the platform's straps, as above.

## Sign-off

Sign-off is the machine's `signoff` command, which the project needs and does not carry.
`make check` runs it whole as `signoff run signoff/qugdi.toml`. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

| file | holds |
|---|---|
| `signoff/qugdi.limits.toml` | the specification's part: kind, kit, the corners with their Liberty, the spec rows and the goal on the area of qugdi_fa_cmos28_1 |
| `signoff/qugdi.toml` | library paths, cells, kit cells for abutment, the two toggle benches of the 28T chain and the rows of `toggle_routed`, rebuilt views and planted faults |
| `signoff/qugdi_study.toml` | the study configuration, which `make study` runs: the library's cells, the routed RCA16 blocks, the toggle benches of the kit chain, the 28T cell chain with ideal wires and with 4.4 fF a carry net and the block chains, and the rows of all but the first |
| `signoff/qugdi_study.limits.toml` | the study's specification: kind, kit, corners and the kit chain's stretch rows |
| `signoff/pending` | every failing item, and every cell, view, corner, bench, block and fault not built yet |

The two limits files are copies of the locked specification, and sign-off's lock check fails when
either differs from the locked copy. They are never edited here. The rows of a cell or bench built
after the lock go in the configuration file, `signoff/qugdi.toml` or `signoff/qugdi_study.toml`,
and sign-off adds them to the locked rows.

The area of qugdi_fa_cmos28_1 is bounded by a goal of at most 40.0 um2 on the figure
`qugdi_fa_cmos28_1.area_um2`, which sign-off's lvs check gives as the area of the cell's
boundary. A spec row on the same figure would read the layout's bounding box instead, which the
NWell and the rails pass by 0.24 and 0.22 um as in the kit's cells.

## Layout generator

The package `qugdi` turns a cell's CDL (`cells/NAME/NAME.cdl`) and plan (`cells/NAME/plan.toml`) into
GDS with gdstk. The rule values it applies are in `tech/sg13g2_rules.toml`, each keyed by its rule
name and cited by section of the SG13G2 Layout Rules.

A cell is two kit rows high (7.56 um, site `qugdi_dh`, 0.48 um wide). VSS rails lie at the bottom
and top and VDD in the middle, with one NWell across it, substrate taps under the VSS rails and an
NWell tap under the VDD rail. Each half holds an N row and a P row in the plan's slot order. Devices
that share a slot's gate net share one poly line and one gate pad, and gates lined up in both P rows
cross the VDD rail on poly through a gap in the NWell tap. No other net crosses between the halves,
and no Metal2 lies over any rail, so a power grid may drop via stacks onto all three rails.

Each half is routed as one channel: horizontal Metal2 trunks on the 0.42 um track grid, vertical
Metal1 branches from the contact straps and gate pads. Signal pins are Metal2 trunks on that grid.

Columns are spaced pair by pair, with the rule values of `tech/sg13g2_rules.toml`.

| neighbours | pitch | rules |
|---|---|---|
| contact and gate, Metal1 apart in height | 0.255 um, a contacted gate pitch of 0.51 um | Cnt.a / 2 + Cnt.f + Gat.a / 2 |
| contact and gate, Metal1 meeting in height | 0.41 um | V1.a + V1.b |
| two gates on an uncontacted node | 0.395 um | a poly head's half width + Gat.b + Gat.a / 2 |
| two gates whose poly heads stand less than 0.48 um apart in height | 0.48 um | a poly head + Gat.b |
| two contacts, at a diffusion break | 0.51 um | Cnt.a + 2 Cnt.c + Act.b |

Metal1 is apart in height when the two columns' Metal1 keeps M1.b between them. A node that joins
two diffusions of equal width and nothing else gets no contact. Each half is packed from the left,
the gates that cross between the halves are lined up, and the columns ahead of a half's first
crossing close up to it, so that the slack lies at the cell's side and not in a diffusion.

Diffusion contacts sit at the rail's end of each diffusion, and a strap keeps M1.b from a via pad
on any track between the rows, so that a gate pad on such a track may stand at the contacted
pitch beside it. A contact column shared by two devices of different widths holds the contacts
that the narrower device's Activ encloses, and the wider device's Activ stops Act.c past its own
gate. Each gate pad slides along its gate line, between the rows and Gat.d clear of every Activ
within reach, onto the track that its trunk takes, with Metal1 of the least area (M1.d).

The router takes each trunk onto a track that its own straps and pads already cover where one is
free, then onto the track that needs the least growth of its Metal1. Columns closer than 0.41 um
keep their Metal1 apart in height. When a trunk is kept off every track by such a pair, the router
names the pair, the cell widens it to 0.41 um, and placement and routing run again until both
halves route. A last check of every pair against the table above stops the build on any pair that
stands closer.

The LEF gives each signal pin its antenna areas, taken from the drawn layout by connectivity and not
from the netlist, so that a router can protect the inputs on long routes. An input gets
`ANTENNAMODEL OXIDE1` and `ANTENNAGATEAREA`, the GatPoly over Activ that its net reaches through
Metal2, Via1, Metal1, Cont and GatPoly. An output gets `ANTENNADIFFAREA`, the Activ less GatPoly
that its net reaches through Cont. Both are in um2 on the pin's layer, Metal2, to four decimals as
in the kit's LEF. A signal pin that reaches no gate (an input) or no diffusion (an output) stops the
LEF writer.

| pin | antenna area of qugdi_fa_cmos28_1 | hand calculation |
|---|---|---|
| A, B | gate 0.481 um2 | one NMOS of 0.74 um, one PMOS of 1.16 um and six devices of 0.30 um, L 0.13 um |
| CI | gate 0.5077 um2 | NMOS of 0.545, 0.40 and 0.40 um and PMOS of 1.16, 0.70 and 0.70 um, L 0.13 um |
| CO | diffusion 0.4752 um2 | drains of MNCO (0.36 um) and MPCO (0.60 um), 0.495 um long |
| S | diffusion 0.297 um2 | drains of MNSO (0.30 um) and MPSO (0.30 um), 0.495 um long |

| module | job |
|---|---|
| `qugdi/rules.py` | reads the rule table |
| `qugdi/netlist.py`, `qugdi/plan.py` | read the CDL and the plan |
| `qugdi/layers.py` | the kit's layer numbers |
| `qugdi/template.py` | the vertical plan of a half, the column pitches and the tracks |
| `qugdi/devices.py` | contacts, straps, gate lines and pads |
| `qugdi/placer.py` | slots to columns spaced pair by pair, with shared and uncontacted diffusion |
| `qugdi/router.py` | the channel router, with sliding gate pads and the pairs of columns that it needs wider |
| `qugdi/cell.py` | one cell from CDL and plan to GDS (`python3 -m qugdi.cell`) |
| `qugdi/lef.py` | LEF from the GDS (`python3 -m qugdi.lef`), and the cell sizes that other modules read from it |
| `qugdi/function.py` | the cells' functions from `cells/NAME/function.toml`, read once for the Verilog model and the characteriser |
| `qugdi/spice.py` | one ngspice process in pipe mode in its own run folder, waveform reading, crossings and integrals, and the work folders of the characteriser and the toggle bench |
| `qugdi/liberty.py` | writes and reads Liberty, and holds the reference entry that the Verilog delays and the datasheets quote |
| `qugdi/characterise.py` | Liberty from ngspice runs on the extracted netlists (`python3 -m qugdi.characterise`) |
| `qugdi/verilog.py` | the Verilog model, with delays from the typical Liberty |
| `qugdi/datasheet.py` | the datasheets (`python3 -m qugdi.datasheet`) |
| `qugdi/toggle.py` | the toggle bench, the kit chain's figures and the table of cell and block chains (`python3 -m qugdi.toggle`) |
| `qugdi/blocks.py` | the blocks' netlists, the guard on ORFS's logs and the blocks' figures (`python3 -m qugdi.blocks`) |
| `qugdi/schematic.py` | a routed block's CDL from its netlist of every instance (`python3 -m qugdi.schematic`) |

The modules stand in floors with no import loop, which `tests/test_package.py` checks. The layout
modules import nothing of characterisation, and the characteriser and the toggle bench share
`qugdi/spice.py` and import nothing of each other.

A missing or garbled rule table, CDL or plan stops the build with a message that names the file and
line, and no GDS is written. A half's track budget may not exceed the template's tracks. Each loop
of the generator and the Liberty reader that repeats until nothing changes has a bound by count that
a correct input cannot reach, argued beside it in the code, and past it the build stops with a
message that names the cell or file and the loop. A function
in `function.toml` is refused the same way when it nests parentheses deeper than 100 or puts more than
200 operators between its output and an input, so that neither reader meets Python's recursion limit.
