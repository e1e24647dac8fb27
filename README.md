<!-- ---------------------------------------------------------------------------
README.md    Fretick all-digital clock PLL
---------------------------------------------------------------------------- -->
# Fretick

Fretick is an all-digital integer-N clock PLL for the DRAM PHY of a battery-powered SoC, in IHP
SG13G2 with sg13_lv devices and sg13g2_stdcell logic. It multiplies a 40 MHz reference by N = 16 to
24, giving 640 to 960 MHz (800 MHz at N = 20), at 1.2 V ± 5 % from −40 to 105 °C. A three-stage
ring DCO is dithered between two adjacent fine codes by a dither cell of one fine step, switched by
a first-order sigma-delta dither gate that the DCO clocks, so the fraction of a fine step that the
loop asks for is spread evenly over the N cycles of each reference window. A bang-bang detector
steers an integral counter and a one-window proportional kick. All loop state is held in counters,
so a frozen loop relocks without recharging anything.

## 1. Block diagram

The diagram shows the signal path. Every analog block is a hand-written SPICE subcircuit in
`blocks/`, and the logic is SystemVerilog in `rtl/`, clocked by the falling edge of ref_clk.

```
 ref_in ─► ref_rx ─ ref_clk ─┬──────────────────────► logic (falling edge of ref_clk)
                             │                         │ ▲ late       │ coarse[3:0] fine[5:0]
                             └─► bbpd ─ late ──────────┘ │            │ frac[3:0] p[3:0] run
                                  ▲                       │            ▼
                                  └── div_clk ◄─ divider ◄─ osc ◄─ dco ◄─ dith ◄─ dither_gate ◄─ osc
                                                                 │
                                                       clk_buf ──┴─► clk_out (200 fF PHY load)
```

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs the sign-off command `signoff`, which is installed on the design machine and in
CI. It runs the benches at the typical, slow and fast corners and holds each figure to the
specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. A run that
ends SIGNOFF OPEN has failed only on items listed in `signoff/pending`, the one list of rows not
yet met and parts not yet built, which CI prints.

Two commands do all set-up on a fresh machine. Both create a Python environment in `build/venv`
with the packages of `requirements.txt`.

| Command | What it does |
|---|---|
| `make loop` | The transistor loop at the typical corner, with its figures and the lock transient plot |
| `make test` | The unit tests, then `signoff run` on every configuration in `signoff/` (what CI runs) |

Further targets are `make dco` (tuning table at typ and its plot), `make duty` and `make lint`.
The tools used are ngspice 45 with XSPICE and Icarus co-simulation, Icarus Verilog 13,
Verilator 5, and the IHP SG13G2 kit under `$PDK_ROOT`.

## 4. Contents

The repository is laid out by kind of source.

| Folder | Contents |
|---|---|
| `blocks/` | The six analog blocks, one subcircuit a file |
| `rtl/` | The logic: loop filter, gears, registers |
| `behavioural/` | Real-number DCO, dither gate and divider, fitted to the transistor benches |
| `benches/` | Sign-off benches (dco, duty, loop), block benches, the co-simulation wrapper |
| `measure/` | Measurement functions used by the benches |
| `model/` | Gear tuning in a real-number model around the RTL |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, register map, design notes, plots |
| `tests/` | Unit tests, with their inputs in `tests/cases/` |
