# arrpipe

arrpipe is a 10-bit, 10 MS/s pipelined ADC hard macro on IHP SG13G2 for the receive channels of a
wearable ultrasound patch. It runs from 1.14 to 1.32 V at -20 to 85 C, powers down between pulse-echo
frames and converts again within 1 us of release. Stage gains are corrected in the background rather
than designed exact: the first three stages split their sampling capacitor into four fragments, a
pseudo-random bit q drives one fragment where the stage decision is zero, and correlation of the backend
code with q gives each fragment's weight. The output is encoded as D = sum W_j(D_j) / 2^j.

```
 INP,INN -->[stage 1]-->[stage 2]-->[stage 3]-->[stage 4]-- ... -->[stage 8]-->[flash]
              |  ^        |  ^        |  ^        |                  |           |
           D1 |  | q1,SEL1,POL1 ...   |  |        D4                 D8          F
              v  |        v  |        v  |        v                  v           v
           +------------------ calibration logic (SystemVerilog) ----------------+--> DOUT
 CLK,PD -->[phases]--> p1 p1e p2 p2e, pdk        PD -->[bias]--> OTA currents, VCMI
 VREFP,VREFN,VCM --> DAC switches and capacitive thresholds of every stage
```

Stage 1 is `stage1`, built from cells drawn for it (`mdac_s1`, `bootstrap_s1`, the OTA unit at four and
the CMFB), stages 2 and 3 are `stage_cal` (split-capacitor `mdac_cal`), stages 4 to 8 are plain scaled
`stage` copies, and every block is a hand-written SPICE subcircuit under `circuits/`. The q, SEL and
polarity generator is `rtl/arrpipe_qgen.sv`. It runs inside the transistor benches through ngspice's
d_cosim with Icarus and drives the macro's pins through kit standard-cell buffers. The encoder, the
measurements and the command benches are the Python package `arrpipe/`.

The stage-1 core is drawn by short gdstk scripts under `layout/` that place the kit's own PCells and
standard cells: the OTA unit, the CMFB, the stage-1 MDAC with its common-centroid capacitor array, the
stage-1 bootstrap switch, and the comparators (one cell for every stage, one for the flash at Vr/2).
Each cell has its own sign-off configuration under `signoff/` (DRC, LVS, capacitance extraction and
one row of its own). The converter configuration simulates the extraction of every drawn cell wherever
it is instantiated.

| OTA unit | CMFB | stage-1 MDAC |
|---|---|---|
| ![OTA](doc/ota_layout.png) | ![CMFB](doc/cmfb_layout.png) | ![MDAC](doc/mdac_s1_layout.png) |

| comparator | stage-1 bootstrap switch |
|---|---|
| ![comparator](doc/comparator_layout.png) | ![bootstrap](doc/bootstrap_s1_layout.png) |

## Results

The figures below were printed by the whole `signoff run signoff/arrpipe.toml` of CI (`make check`
in a clean clone, commit 96499f3), which runs each bench at every corner of its row. "Extracted"
means that the drawn cells (OTA, CMFB, stage-1 MDAC, stage-1 bootstrap switch and both comparators)
were simulated from their capacitance-only extraction, with every other block from its schematic.
The model, the calibration logic and its flow are not built yet, and every row that is not met or not
built stands in `signoff/pending`.

| figure | limit | result | bench | netlist |
|---|---|---|---|---|
| Stage-1 residue error at 45 ns | <= 0.4 mV | 0.036 to 0.207 mV over five corners | settle | extracted |
| OTA phase margin, stages 1, 2 and 4 on their own cells | >= 55 deg | 57.9 to 71.6 deg over five corners | loop | extracted |
| CMFB phase margin, stages 1, 2 and 4 | >= 45 deg | 58.4 to 72.8 deg over five corners | loop | extracted |
| Sub-ADC threshold error, 20 mismatch samples | <= 40 mV | 0.4 to 33.6 mV over 100 runs, worst at typical | thresholds | extracted |
| Bias start-up | <= 250 ns | 76.5 to 96.8 ns over five corners | bias | schematic |
| Wake-up code error | <= 1 LSB | 0 to 0.25 LSB over five corners | wake | extracted |
| Wake-up time (stretch) | <= 0.5 us | 0.33 to 0.43 us over five corners | wake | extracted |
| Analog power-down current, fast_hot | (10 uA with the logic) | 8.5 uA (1 ms), 9.8 uA (2 us) | wake | extracted |
| SNDR of a 64-sample transistor-level conversion, 4.84 MHz, -0.5 dBFS, typical | >= 57 dB | 59.43 dB (SFDR 65.5 dB) | tran64 | extracted |
| Power at 10 MS/s, typical | <= 6 mW | 1.87 mW (1.44 to 2.64 mW at the other corners) | convert | extracted |
| Largest code error of a 16-sample conversion | <= 2 LSB | 0.35 to 0.66 LSB over five corners | convert | extracted |

The whole CI run took 69 minutes on 8 cores (4140 s for `make check`, 31600 CPU-seconds). Each
32-period wake run took 965 to 1084 CPU-seconds, each 29-period convert run 876 to 920, and the four
tran64 segments 3254 together (5.0 CPU-minutes a simulated microsecond). The analog power-down current
at fast_hot is over the analog budget, because of subthreshold leakage in the phase drivers and the
OTA output stages (design notes), and it stands in `signoff/pending`.

![tran64 spectrum](doc/tran64_spectrum.png)

The spectrum above is from the tran64 run of the same CI run (typical, extracted drawn cells,
59.43 dB); `make tran64` redraws it.

## Use

The project needs ngspice 45, Icarus Verilog, KLayout's Python module, Python 3 with numpy, matplotlib
and gdstk, the IHP SG13G2 kit under `PDK_ROOT`, and the `signoff` command, the project's sign-off
tool. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

Tests and the whole sign-off run, the converter configuration and every drawn cell's own (this is
what CI runs):

    make check

One bench at one corner:

    signoff sim signoff/arrpipe.toml BENCH --corner CORNER

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws every cell into `build/gds` and its picture into `doc/` |
| `make tran64` | 64 conversions at typical, SNDR, and the spectrum into `doc/tran64_spectrum.png` |
| `make mismatch` | the stage runs at typical with five mismatch seeds, for the spread of the fragment weights |
| `make crossed` | each block's shortest bench once at the crossed corners of `benches/crossed.toml` |
| `make sizing` | the gm/ID and switch tables in `sizing/tables/` |

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a block: ota, cmfb, mdac_s1, mdac_cal, mdac, bootstrap_s1, bootstrap, comparator, comparator_half, bias, phases, and the parents stage1, stage_cal, stage, flash, arrpipe |
| `layout/` | one gdstk script a drawn cell, and `sg13.py` with the kit's layers and PCells |
| `benches/` | ngspice decks, and the configurations of the crossed-corner and mismatch runs |
| `arrpipe/` | encoder, fits, spectrum, supply and run-statistics measures, and the loop, tran64, convert, wake and weights command benches |
| `rtl/` | q, SEL and polarity generator |
| `sizing/` | gm/ID and switch-resistance scripts and their tables |
| `signoff/` | sign-off configurations (the converter's and one a drawn cell), the locked limits and the pending list |
| `tests/` | pytest tests, the Icarus reset test and planted faults |
| `doc/` | design review table, design notes and the pictures above |
