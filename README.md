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

RESULTS_TABLE

The datasheet (doc/datasheet.rst) gives the pins, the band table and every
figure with the run that made it. Rows that are not met yet, and parts that are
not built yet, are listed in signoff/pending.

## Use

On a fresh machine of this project's kind, from the repository root:

```
make run     # whole-circuit run at the typical corner
make test    # what CI runs: netlists, counter build, unit tests, sign-off
```

`make run` simulates the whole macro in ngspice in the low band and test mode,
with the counter in d_cosim, and prints the tank frequency (freq_ghz), the tank
amplitude (amp_mv), the time of the first divided edge (first_edge_ns) and the
counter's reading of that edge (edges_registered).

`make test` builds the xschem netlists and the d_cosim counter, runs the unit
tests of the measurement code, and then `signoff run signoff/sibro.toml`.

## Tools

The project needs ngspice with its XSPICE d_cosim and Icarus bridge, xschem,
Icarus Verilog, Yosys, Python 3 with numpy, scipy, matplotlib and pytest, the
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
| benches | ngspice testbenches |
| sibro | Python measurement code, bench post-processing and the coil fit |
| tests | unit tests, planted faults (tests/faults) and test inputs (tests/cases) |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review and design failures |
