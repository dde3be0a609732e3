# SIBRO

SIBRO is a tri-band LC voltage-controlled oscillator hard macro for a radar
transceiver on IHP SG13G2. One multimode coil with outer, inner and centre
windings serves three bands near 18.5, 23.9 and 34.75 GHz. Each band has its own
cross-coupled npn13G2 core, and the band is chosen by enabling that core's tail,
so no switch sits in the tank. A test buffer and a divide-by-256 CML chain on a
2.5 V test supply bring a divided clock to a SystemVerilog frequency counter,
which a production tester reads against a 100 MHz reference.

```
                 vdd (centre-winding tap)
                         |
        +---------------- sibro_coil (lumped model) ---------------+
        |  p1            p2            p3            p4             |
        +--+-------------+-------------+-------------+--------------+
           |             |             |             |
     +-----+-------------+-------------+-------------+------+   drawn core
     | sibro_core x3 (even, expansion and odd wiring)       |   (sibro_cores)
     | sibro_varactor x3 (coarse and fine sections)         |
     | sibro_tail x3 (switched mirror units)                |
     +----+------------------------+------------------+-----+
          | tail gate, base line   | varactor controls |
     +----+------------------------+------------------+-----+
     | sibro_bias: iref mirrors, core select, steering      |<-- iref, vtune, vfine
     +----+--------------------------------------------+----+
          | sel[2:0], tst                               ^
   p1..p4 |                                             |
     +----v---------+   +--------------------+   +------+---------+
     | sibro_buffer |-->| sibro_divider /256 |-->| sibro_cml2cmos |--> div_clk
     +--------------+   +--------------------+   +----------------+
        vtest domain, biased only in test mode     AC-coupled, vdd domain
                                                             |
  band[1:0], test_en, clk_ref, rst_n, start, gate[15:0] --> sibro_ctrl (SystemVerilog)
                                      --> sel[2:0], tst, div_rst, count[16:0], done, edge_lsb[1:0]
```

## Results

<!-- results-begin -->

From the signoff runs of signoff/sibro.toml and signoff/sibro_cores.toml in .ci/run on a clean clone of commit af35520, 2026-12-26, with the drawn core extracted in every bench that places it. Worst is over every corner and sample that the row is judged at, and the margin is its distance inside the nearer limit, in the row's unit.

| Row | Limit | typ | Worst (where) | Margin | Netlist | Status |
|---|---|---|---|---|---|---|
| low_band_bottom | at most 18.2 GHz | 17.92 | 18.012 (fast) | 0.188 | extracted core, rest schematic | met |
| low_band_top | at least 18.8 GHz | 19.3 | 18.974 (slow) | 0.174 | extracted core, rest schematic | met |
| mid_band_bottom | at most 23.5 GHz | 23.15 | 23.334 (fast) | 0.166 | extracted core, rest schematic | met |
| mid_band_top | at least 24.3 GHz | 24.89 | 24.434 (slow) | 0.134 | extracted core, rest schematic | met |
| high_band_bottom | at most 34.3 GHz | 33.67 | 33.99 (fast) | 0.31 | extracted core, rest schematic | met |
| high_band_top | at least 35.2 GHz | 36.13 | 35.471 (slow) | 0.271 | extracted core, rest schematic | met |
| mid_band_bottom_stretch | at most 23 GHz | 23.15 | 23.334 (fast) | -0.334 | extracted core, rest schematic | missed (stretch) |
| mid_band_top_stretch | at least 24.5 GHz | 24.89 | 24.434 (slow) | -0.066 | extracted core, rest schematic | missed (stretch) |
| startup_low | at least 300 mV | 686.2 | 577.66 (slow_cold) | 277.7 | extracted core, rest schematic | met |
| startup_mid | at least 300 mV | 706.9 | 596.69 (slow_cold) | 296.7 | extracted core, rest schematic | met |
| startup_high | at least 300 mV | 719.4 | 543.91 (slow) | 243.9 | extracted core, rest schematic | met |
| startup_mid_mismatch | at least 300 mV | 706.9 | 697.88 (typ sample 6) | 397.9 | extracted core, rest schematic | met |
| vce_low | at most 1.6 V | 1.044 | 1.0918 (fast) | 0.5082 | extracted core, rest schematic | met |
| vce_mid | at most 1.6 V | 1.09 | 1.1346 (fast) | 0.4654 | extracted core, rest schematic | met |
| vce_high | at most 1.6 V | 1.17 | 1.2194 (fast) | 0.3806 | extracted core, rest schematic | met |
| core_current | at most 10 mA | 9.228 | 9.2276 (typ) | 0.7724 | extracted core, rest schematic | met |
| divider_ratio | at least 256, at most 256 cycles | 256 | 256 (typ) | 0 | schematic | met |
| divider_ratio_mismatch | at least 256, at most 256 cycles | 256 | 256 (typ sample 1) | 0 | schematic | met |
| phase_noise | at most -92 dBc/Hz | -95.34 | -93.435 (fast) | 1.435 | model | met |
| phase_noise_stretch | at most -98 dBc/Hz | -95.34 | -95.341 (typ) | -2.659 | model | missed (stretch) |
| model_agreement | at most 2 % | 0.01075 | 0.055633 (slow) | 1.944 | model | met |
| function_typ | at least 1, at most 1 edges | 1 | 1 (typ) | 0 | extracted core, rest schematic, counter RTL | met |
| function | at least 1, at most 1 edges | 1 | 1 (typ) | 0 | extracted core, rest schematic, counter RTL | met |
| counter_low | at most 1 counts | 0.4971 | 0.4971 (typ) | 0.5029 | counter RTL | met |
| counter_mid | at most 1 counts | 0.6205 | 0.6205 (typ) | 0.3795 | counter RTL | met |
| counter_high | at most 1 counts | 0.9348 | 0.9348 (typ) | 0.0652 | counter RTL | met |
| logic_bench | at most 0 failures | 0 | 0 (typ) | 0 | counter RTL | met |
| logic_reset | at most 0 outputs | 0 | 0 (typ) | 0 | counter RTL | met |
| flow_route | at most 0 violations | 0 | 0 (typ) | 0 | routed counter | met |
| flow_derate | at least 5 % | 5 | 5 (typ) | 0 | routed counter | met |
| flow_setup_slow | at least 0 ns | 2.795 | 2.7954 (typ) | 2.795 | routed counter | met |
| flow_hold_slow | at least 0 ns | 0.2539 | 0.2539 (typ) | 0.2539 | routed counter | met |
| flow_setup_fast | at least 0 ns | 4.814 | 4.814 (typ) | 4.814 | routed counter | met |
| flow_hold_fast | at least 0 ns | 0.1058 | 0.1058 (typ) | 0.1058 | routed counter | met |
| cores_startup_mid | at least 300 mV | 710.5 | 601.78 (slow_cold) | 301.8 | extracted core | met |

<!-- results-end -->

The tables are written by `python3 -m sibro.results LABEL SPEC_FOLDER...` from
the spec folders of the two sign-off runs, and the README's holds every locked
row. The margin is the worst figure's distance inside the nearer limit. The
Netlist column names what each row's bench simulates: signoff labels every
bench of a models configuration "on the schematic", so the project names the
netlist itself, from a table of the benches in sibro/results.py (model,
schematic, the counter's RTL or routed gates, or the extracted core with the
rest schematic). The datasheet (doc/datasheet.rst) gives the pins, the band
table, the tuning curves and every row, the project's own rows included, with
the run that made it. Rows that are not met, and the project's own open
findings, are listed in signoff/pending. In the run above, with no wire load
on the route to the buffer's taps, every locked row is met at every corner
and sample except the stretch rows, and the own row
varactor_q_high stands out of reach with three recorded attempts
(runs/varactor_q_high).

The clean-clone `.ci/run` of commit af35520, with an empty HOME on 8 cores and
nothing else running, took 27.7 minutes and 169.3 CPU minutes (the user time
of `time .ci/run`). It ended SIGNOFF PASS for sibro_cores and SIGNOFF OPEN for
sibro (63 of 64 spec items, the open one varactor_q_high), with every planted
fault caught: the bias-line gate, the half-size coarse varactor and the Gray
count's synchroniser cut to 16 bits in sibro, and in sibro_cores a core's
coupling group in its circuit and its base lines crossed in the layout.
Runs of the same checks on the earlier layout took 171.5 CPU minutes (28.2
minutes, commit abef3ae) and 204.4 (33.2 minutes, commit a27fd12, which
changed only documents), with the same verdicts. The model bench's pushing
runs add about 4 CPU minutes over the four corners. Before the bias block's
rework the same checks took 108.7 CPU minutes (commit dfa7010), and 183.2 and
123.7 CPU minutes in two runs of commit 52f5fac whose figures were the same,
so the CPU minutes of one run vary by more than half on this machine with
what else shares it. Every run of the present circuit is above the project's
150, and signoff/pending keeps the budget open (ci_cpu_budget).

## Use

On a fresh machine of this project's kind, from the repository root:

```
make run     # whole-circuit run at the typical corner
make test    # what CI runs: netlists, counter build, unit tests, sign-off
make layout  # the drawn core, build/layout/sibro_cores.gds
make extract # its extraction and the RF netlist that the benches simulate
make flow    # the counter through the stock OpenROAD flow, build/flow

make model   # the behavioural model's figures at the typical corner
```

`make run` simulates the whole macro in ngspice in the low band and test mode,
with the counter in d_cosim, and prints the tank frequency (freq_ghz), the tank
amplitude (amp_mv), the time of the first divided edge (first_edge_ns) and the
counter's reading of that edge (edges_registered).

`make test` builds the xschem netlists, the d_cosim counter and the extracted
core, runs the unit tests of the measurement code, and then
`signoff run signoff/sibro_cores.toml` and `signoff run signoff/sibro.toml`.

`make layout` draws the three cores, their varactors and tails with Magic from
the kit's devices, and `make extract` extracts them through
`signoff extract` and writes build/extracted/sibro_cores_rf.spice, with every
varactor finger in RF mode. `make picture` renders doc/layout_cores.png.

`make flow` places and routes sibro_ctrl with the OpenROAD flow under
FLOW_HOME, times the routed layout at the slow and fast corners with a 5%
derate, and prints the figures of the flow bench, in about 2 CPU minutes.

`make model` fits the behavioural model (sibro/model.py) from block
simulations of the extracted core at the typical corner, runs the mid band as
transistors at 0.6 V tuning, and prints the model's tuning ends, its error
against the transistors (mid_error_pct) and the phase-noise estimate at 1 MHz
offset from 23.9 GHz (pn_1mhz_dbc), which adds the tail current's noise as FM
to Leeson's term. The datasheet's section 9 describes the model and gives its
figures at every corner.

Runs too long for CI are make targets that write their records to runs/:

```
make div_range          # divider ratio at 16 and 41 GHz, four corners
make release_phase      # first edge with the reset released at eight input phases
make chain              # ratio behind a 300 mV high-band tank, four corners
make supply_order       # each supply first by 1 us, tst toggled, four corners
make band_change        # band code stepped through sibro_ctrl, typ and slow_cold
make crossings          # each block's shortest bench at the crossing corners
make crossings_divider  # the buffer and divider benches alone at those corners
```

Each builds the netlists and the extracted core, calls `signoff sim` once a
corner with `-j 1` (`make JOBS=2 ...` to change it), the corners side by
side, and writes runs/TARGET.txt. doc/verification.rst describes them
and gives their results.

## Tools

The project needs ngspice with its XSPICE d_cosim and Icarus bridge, xschem,
Icarus Verilog, Yosys, Magic, KLayout, Netgen, OpenROAD with its flow scripts
under FLOW_HOME, Python 3 with numpy, scipy, matplotlib and pytest, the
IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command installed
on this project's machines. `signoff` judges every figure against the
specification's limits. Only a last line of SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|--------|----------|
| xschem | leaf schematics, one block a file |
| spice | hand-written levels above the leaves: coil model, drawn-core level, VCO, divider chain, counter cell and top level |
| rtl | sibro_ctrl and its d_cosim wrapper |
| flow | OpenROAD flow settings, constraints and corner timing of sibro_ctrl |
| layout | Magic script of the drawn core, kit PCell export, RF netlist writer and picture |
| benches | ngspice testbenches |
| sibro | Python measurement code, bench post-processing and the coil fit |
| tests | unit tests, planted faults (tests/faults) and test inputs (tests/cases) |
| signoff | sign-off configuration, the locked limits and the pending list |
| runs | configuration of the recorded runs and their records |
| crossings | configuration of the crossing corners |
| doc | datasheet, design review and design failures |
