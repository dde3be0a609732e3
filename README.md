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

From the signoff runs of signoff/sibro.toml and signoff/sibro_cores.toml in .ci/run on a clean clone of commit 15471c2, 2026-12-24, with the drawn core extracted in every bench that places it. Worst is over every corner and sample that the row is judged at.

| Row | Limit | typ | Worst (where) | Status |
|---|---|---|---|---|
| low_band_bottom | at most 18.2 GHz | 17.91 | 17.992 (fast) | met on the schematic |
| low_band_top | at least 18.8 GHz | 19.3 | 18.992 (slow) | met on the schematic |
| mid_band_bottom | at most 23.5 GHz | 23.17 | 23.358 (fast) | met on the schematic |
| mid_band_top | at least 24.3 GHz | 24.91 | 24.464 (slow) | met on the schematic |
| high_band_bottom | at most 34.3 GHz | 33.69 | 34.001 (fast) | met on the schematic |
| high_band_top | at least 35.2 GHz | 36.16 | 35.517 (slow) | met on the schematic |
| mid_band_bottom_stretch | at most 23 GHz | 23.17 | 23.358 (fast) | missed on the schematic (stretch) |
| mid_band_top_stretch | at least 24.5 GHz | 24.91 | 24.464 (slow) | missed on the schematic (stretch) |
| startup_low | at least 300 mV | 662.4 | 512.8 (slow_cold) | met on the schematic |
| startup_mid | at least 300 mV | 681.6 | 530.93 (slow_cold) | met on the schematic |
| startup_high | at least 300 mV | 692.8 | 506.11 (slow) | met on the schematic |
| startup_mid_mismatch | at least 300 mV | 681.6 | 653.64 (typ sample 5) | met on the schematic |
| vce_low | at most 1.6 V | 1.033 | 1.0992 (fast) | met on the schematic |
| vce_mid | at most 1.6 V | 1.084 | 1.1425 (fast) | met on the schematic |
| vce_high | at most 1.6 V | 1.164 | 1.2498 (fast) | met on the schematic |
| core_current | at most 10 mA | 8.046 | 8.0464 (typ) | met on the schematic |
| divider_ratio | at least 256, at most 256 cycles | 256 | 256 (typ) | met on the schematic |
| divider_ratio_mismatch | at least 256, at most 256 cycles | 256 | 256 (typ sample 1) | met on the schematic |
| phase_noise | at most -92 dBc/Hz | - | - | not measured |
| phase_noise_stretch | at most -98 dBc/Hz | - | - | not measured (stretch) |
| model_agreement | at most 2 % | - | - | not measured |
| function_typ | at least 1, at most 1 edges | 1 | 1 (typ) | met on the schematic |
| function | at least 1, at most 1 edges | 1 | 1 (typ) | met on the schematic |
| counter_low | at most 1 counts | - | - | not measured |
| counter_mid | at most 1 counts | - | - | not measured |
| counter_high | at most 1 counts | - | - | not measured |
| logic_bench | at most 0 failures | - | - | not measured |
| logic_reset | at most 0 outputs | - | - | not measured |
| flow_route | at most 0 violations | - | - | not measured |
| flow_derate | at least 5 % | - | - | not measured |
| flow_setup_slow | at least 0 ns | - | - | not measured |
| flow_hold_slow | at least 0 ns | - | - | not measured |
| flow_setup_fast | at least 0 ns | - | - | not measured |
| flow_hold_fast | at least 0 ns | - | - | not measured |
| cores_startup_mid | at least 300 mV | 687.6 | 545.52 (slow_cold) | met |

<!-- results-end -->

A row that reads "not measured" has a corner at which its bench gave no
figure; signoff/pending says which corner and why. The tables are written by
`python3 -m sibro.results LABEL SPEC_FOLDER...` from the spec folders of the
two sign-off runs, and the README's holds every locked row. The
datasheet (doc/datasheet.rst) gives the pins, the band table and every row with
the run that made it. Rows that are not met yet, and parts that are
not built yet, are listed in signoff/pending. The model's rows (phase_noise,
phase_noise_stretch and model_agreement) and its own tuning-end rows were
built after the run above, and the datasheet's section 8 gives their figures
from signoff sim of the model bench at each corner.

The clean-clone `.ci/run` of commit 3202279, with an empty HOME on 8 cores,
took 22.6 minutes and 131.0 CPU minutes (the user time of `time .ci/run`). It
ended SIGNOFF PASS for sibro_cores and SIGNOFF OPEN for sibro, with the same
tables as the run of commit 15471c2 above, whose circuit and benches are the
same and which took 21.5 minutes and 123.4 CPU minutes. Summed over its runs,
the whole-circuit bench takes the largest share, about 27 minutes of run time
at its four corners, then the mid-band oscillator with its ten mismatch
samples, about 21 minutes. The target of 110 CPU minutes is not met yet, and
signoff/pending lists it.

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
offset from 23.9 GHz (pn_1mhz_dbc). The datasheet's section 9 describes the
model and gives its figures at every corner.

Runs too long for CI are make targets that write their records to runs/:

```
make div_range          # divider ratio at 16 and 41 GHz, four corners
make chain              # ratio behind a 300 mV high-band tank, four corners
make supply_order       # each supply first by 1 us, tst toggled, four corners
make band_change        # band code stepped through sibro_ctrl, typ and slow_cold
make crossings          # each block's shortest bench at the crossing corners
make crossings_divider  # the buffer and divider benches alone at those corners
```

Each calls `signoff sim` once a corner with `-j 1` (`make JOBS=2 ...` to
change it) and writes runs/TARGET.txt. doc/verification.rst describes them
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
