# qugdi

qugdi is a library of full-adder cells for the IHP SG13G2 process, generated in Python. It draws
each cell from its CDL schematic and a short plan, so that Gate Diffusion Input (GDI) adders can be
compared with static CMOS, transmission-gate adders and the kit's own gates on cells that are drawn,
extracted and signed off in this process. The design is described in the project's architecture;
the findings of its design review and how each is covered are in `doc/design_review.rst`.

The library now holds one cell.

| cell | function | devices | size |
|---|---|---|---|
| qugdi_fa_cmos28_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | 28, mirror static CMOS | 7.20 x 7.56 um |

Everything the architecture lists and that is not built yet is a row of `signoff/pending`.

## Use

On a fresh machine, two commands set up, build and check everything:

    make          # the Python environment, the cells, their LEF, the extracted netlists, Liberty, Verilog and datasheets
    make check    # the same build, the tests (pytest), then the sign-off run

The machine must have the kit under `PDK_ROOT` (the folder that holds `ihp-sg13g2`), `ngspice` and
`signoff` on PATH, GNU make, patch and a Python 3.11 or newer with its `venv` module. `make` stops
with a message that names whichever of the first three is missing. On first use it makes a virtual
environment in `build/venv` and installs into it the pinned packages of `requirements.txt`.

| package | from | used by |
|---|---|---|
| gdstk 1.0.2 | PyPI, by make | drawing the cells |
| klayout 0.30.12 | PyPI, by make | the LEF writer and the tests |
| pytest 9.2.0 | PyPI, by make | the tests |
| matplotlib 3.10.8 | PyPI, by make | the datasheets' plots |
| make, patch, python3-venv | Debian, by `.ci/run` | the build, and sign-off's planted faults |

`make` writes only under `build/`: `build/gds/NAME.gds`, `build/lef/`, `build/extracted/NAME.spice`
(from `signoff extract`), `build/lib/qugdi_CORNER.lib`, `build/verilog/qugdi.v` and
`build/datasheets/`. The LEF (`lef/qugdi.lef`, `lef/qugdi_site.lef`), the Liberty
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

`.ci/run` installs the Debian packages above and runs `make check`. Two benches run apart from it.
`make carry-balance` prints the ripple delays of the extracted 28T cell, and `make pass-levels`
prints the weak levels of GDI pass devices at 0.8 V and 1.2 V.

## Figures

| figure | qugdi_fa_cmos28_1 | run |
|---|---|---|
| area | 54.43 um2 | `make check`, figure area_um2 of `build/signoff/qugdi/report.json` |
| wiring capacitance | 15.30 fF | `make check`, figure wiring_fF (pex) |
| tracks used | 5 of 6 in each half | `make`, the line that `python3 -m qugdi.cell` prints |
| CI to CO, A = 1, B = 0 | 159.6 ps rising, 154.4 ps falling | `make carry-balance` |
| CI to CO, A = 0, B = 1 | 157.3 ps rising, 155.0 ps falling | `make carry-balance` |

Delays, energies, input capacitance and leakage at each corner are in the cell's datasheet,
`doc/datasheets/qugdi_fa_cmos28_1.rst`, from `make lib`.

The kit's cells for one full adder, sg13g2_xor2_1 twice and sg13g2_mux2_1, take 47.17 um2 by the
sizes in the kit's LEF (`sg13g2_stdcell.lef`, 3.84 by 3.78 um and 4.80 by 3.78 um), so the 28T cell
is 15 % larger. The ripple delays are those of the middle adder of three in a chain, extracted,
typical corner, 1.2 V, 25 C, from 50 % of CI to 50 % of CO, with the first CI driven by a 50 ps
ramp (20 to 80 %).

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

| axis | values |
|---|---|
| input slew (ns) | 0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.6 |
| load (pF) | 0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08 |

Every single-input transition that moves an output is run on a 5 by 5 grid, the first, third,
fourth, sixth and seventh values of each axis. One run gives the table of each output that the
transition moves, so the S and CO tables of a transition come together. Each side state is an arc
of its own, with the state as its `when`. The arc without `when` is a 7 by 7 table. For each of its
four tables the characteriser picks the state that is slowest at 0.2 ns and 0.01 pF, runs the
picked transitions on the rest of the grid, and keeps the greatest value at every entry, so that
setup checks see the slow states and hold checks the per-state arcs. At the points of the 5 by 5
grid that value is the greatest of every state. Between them it is the greatest of the picked
states only, so a state that is slower there but not at the screening point is missed.

| figure | how it is measured |
|---|---|
| internal energy | energy from VDD over the run, less leakage and less C V^2 of the load of each output that rises, in `internal_power` of one output for each state and as the mean of the states without `when` |
| leakage | static power from every source, VDD and the inputs held high, for each input state, and their mean |
| input capacitance | charge drawn from the input's source over the swing, at 0.2 ns and 0.01 pF, mean of the side states |

A transition's energy sits in the tables of one output only, the one that its input moves most
often (S in the full adder), so that a power tool that adds the tables of every output that moves
counts it once.

ngspice runs in pipe mode, one process for each table and one run folder for each worker, with as
many workers as `nproc` gives and one thread each. Its step control is tightened (`reltol=1e-5`,
`trtol=1`) so that delays and slews agree within 1 ps with a fixed 0.1 ps step. A run whose
outputs have not settled within 2 % of the rail is run again with a window twice as long, at most
five times, and then stops the characterisation. A missing or garbled netlist and any ngspice
error stop it too, and no Liberty is written. `make lib` prints the tables, runs and minutes.

The specify block of `verilog/qugdi.v` gives, for each input and output, the rise and fall delay
(`cell_rise`, `cell_fall`) of the arc without `when` of the typical Liberty at an input slew of
0.08 ns and a load of 0.01 pF, the third slew and the fourth load of the grid. Since that arc holds
the slowest state, these are the worst delays of the cell at that entry.

## Sign-off

Sign-off is the machine's `signoff` command, which the project needs and does not carry.
`make check` runs it whole as `signoff run signoff/qugdi.toml`. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

| file | holds |
|---|---|
| `signoff/qugdi.limits.toml` | the specification's part: kind, kit, and the corners with their Liberty |
| `signoff/qugdi.toml` | library paths, cells, kit cells for abutment, rebuilt views and planted faults |
| `signoff/pending` | every failing item, and every cell, view, corner, bench, block and fault not built yet |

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

| module | job |
|---|---|
| `qugdi/rules.py` | reads the rule table |
| `qugdi/netlist.py`, `qugdi/plan.py` | read the CDL and the plan |
| `qugdi/layers.py` | the kit's layer numbers |
| `qugdi/template.py` | the vertical plan of a half, columns and tracks |
| `qugdi/devices.py` | contacts, straps, gate lines and pads |
| `qugdi/placer.py` | slots to columns, with shared diffusion |
| `qugdi/router.py` | the channel router |
| `qugdi/cell.py` | one cell from CDL and plan to GDS (`python3 -m qugdi.cell`) |
| `qugdi/lef.py` | LEF from the GDS (`python3 -m qugdi.lef`) |
| `qugdi/verilog.py` | the Verilog model from `cells/NAME/function.toml`, with delays from the typical Liberty |
| `qugdi/characterise.py` | Liberty from ngspice runs on the extracted netlists (`python3 -m qugdi.characterise`) |
| `qugdi/liberty.py` | writes and reads Liberty, and the cells' functions in it |
| `qugdi/datasheet.py` | the datasheets (`python3 -m qugdi.datasheet`) |

A missing or garbled rule table, CDL or plan stops the build with a message that names the file and
line, and no GDS is written.
