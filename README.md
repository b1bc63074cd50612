# caybiastune

caybiastune sizes, trims and proves a tunable nanoamp bias cell and the triode transconductor that it feeds, for low-frequency sensor front ends with a 10 Hz Gm-C corner. One Python source serves SKY130 (sky130A, 1.8 V) and SG13G2 (ihp-sg13g2, 1.2 V). A 6-bit tuning DAC sets a current I_T, a wide-swing cascode mirror copies it, and the copy sets the drain-source voltage and so the transconductance of the triode input pair.

## Cells

| cell | contents | state in this tree |
|---|---|---|
| `cbt_mirror` | wide-swing cascode mirror M1 to M4, VB diode M5 and its feed M6 to M8 | netlists of both kits, SKY130 layout, mirror, match and window benches |
| `cbt_dac` | reference diode, unit sources, offset group, six binary groups with steering switches, dump node | netlists of both kits, dac bench |
| `cbt_bias` | `cbt_dac` and `cbt_mirror` in one guard ring | netlists of both kits |
| `cbt_gm` | triode input pair, replica branch, regulated cascodes, division mirrors, CMFB | netlists of both kits |
| `cbt_core` | `cbt_bias` and `cbt_gm`, the block that is signed off whole | netlists of both kits, gm, tune, trim, supply, startup, power-up, loop, section, thd and drift benches |

The design and its review are written up in `doc/`. Each cell has its own page there, such as `doc/cbt_mirror.rst`.

## Tools you need

| tool | use |
|---|---|
| Python 3.11 | the `caybiastune` package, in a venv in the clone |
| ngspice | every bench |
| Magic | the SKY130 layouts, from the kit's device generators |
| netgen, KLayout | LVS and DRC, called by `signoff` |
| `signoff` | the project's sign-off command (`signoff help`) |

The process kits must lie under `$PDK_ROOT`. `.ci/run` shows the whole set-up on a fresh machine.

## Build and test

Make the venv once.

    python3.11 -m venv .venv
    .venv/bin/pip install -e '.[test]'

Then two commands cover everything.

| command | what it does |
|---|---|
| `make` | renders every netlist from its template and design file into `build/`, draws every layout with Magic into `build/`, and writes the nominal node voltages that the gmfix runs start from into `build/guesses/` |
| `make test` | runs the tests, then `signoff run` for SKY130 and for SG13G2 |

`caybiastune matching KIT` predicts the spread of the mirror's copy error from the device fits, with gm/I_D of M1 at its density and the pair mismatch constants of its device, at codes 0, 32 and 63 and every corner and temperature. It holds the prediction against 40 samples of the match bench at tt and against the sizing rule of 3.5 sigma over the worst nominal copy error. It takes about 40 s on SKY130 and 12 s on SG13G2 on one core, and `doc/cbt_mirror.rst` shows its output.

The same command then predicts the spread of gm of `cbt_core` term by term at codes 0, trimmed and 63: the DAC and the mirror that make I_T, the replica's VDS1, the pair's triode slope, the offset of each VDS-copy amplifier, the part of the offset common to both, and the division mirrors. It reads each stack's gm/I_D from a nominal run and its mismatch constants from the fits at its own size. It then runs the gmfix bench in 40 samples at tt and 27 C and holds the sigmas of XA - XR, XB - XR, XR and gm against the prediction, each within 0.65 to 1.39 times it, and the correlation of the two offsets against zero. `--part mirror` or `--part gm` runs one half, and `--samples N --first-seed S --workers W` sets the draw. `doc/cbt_gm.rst` shows its output.

`caybiastune fit KIT [--netlist PATH]` fits every device size of the mirror netlist at every process corner, at -40, 27 and 85 C and at reverse source-bulk biases up to 0.6 VDD on SKY130 and 0.7 VDD on SG13G2. At each current density of the kit's grid it finds the device's VGS with its drain at VDD/2, then sweeps its drain to find the saturation knee, the VDS at which the current is 2 % below its saturation line. It writes VGS, the knee VDSsat, Vt = VGS - VDSsat and beta = 2 I_D / VDSsat^2 per square, and the tangent's 2 I_D / gm with its residual, to `fits/KIT.json` with the command and commit that made them. For each device model it also fits the pair mismatch constants A_VT and A_beta from 200 pairs of its largest geometry in one Monte Carlo run at tt and 27 C with a fixed seed. It also fits the input pair of `cbt_gm` in triode with its gate at VCM, 0.9 V on SKY130 and 0.95 V on SG13G2, over VDS from 1 mV to 0.215 V. On SG13G2 it also fits the thin-oxide devices of the DAC. The hand model reads that file. SKY130 takes about 45 s and SG13G2 about 120 s, each with its three corners run side by side. The netlist is `cells/KIT/cbt_mirror.spice` unless you name another. With `--geometries` it fits only the pair mismatch constants of the stacks that the spread of gm counts, each at its own width, length and number of segments, and writes them into the same file under `geometry_mismatch` with their own command and commit. That takes about 80 s on SKY130 and 30 s on SG13G2. A failed sweep, a fit outside its bound or a device that does not saturate stops the command with the kit, corner, temperature and device, and leaves the old file in place.

`caybiastune ports KIT [--corner C] [--temp T]` splits the loss of a two-core section into gm and the output and input conductance of one core, at code 0 and at the trimmed code, and prints gm / (gm + G). It takes a few seconds, and `doc/cbt_gm.rst` shows its output at every corner point.

`caybiastune headroom KIT [--point PROCESS:TEMP:CODE] [--jobs N] [--vcm V]` finds the headroom of `cbt_gm` in the two-core section, by default at the nine corner points and codes 0 and 63. It sweeps the section to 0.4 Vpp, fits the input pair in triode at the lowest gate that the section reaches, and reads the division output's current against its output voltage. It prints each figure at each point, the worst of each with where it lies, and a line for each point whose pair leaves triode or whose division output loses more than 2 %, and then exits with 1. With `--vcm` it runs at another common mode, which finds the window of VCM. SG13G2 takes a few minutes with three jobs, and `doc/cbt_gm.rst` shows its output.

`caybiastune agreement KIT [--netlist PATH]` finds the edges of the VB window by sweeps of the mirror and of lone devices, at codes 0, 32 and 63 and every corner and temperature, and holds the hand model's edges against them. It prints a table with BSIM's own VDSAT beside each edge and lists every edge that misses by more than 30 mV. It takes a few seconds a kit. `doc/handmodel.rst` describes the hand model, the fits, the window bench and the study.

After you change `design/<kit>.toml` or a template, run `make update` to render the committed netlists in `cells/<kit>/` and `benches/<kit>/`, and commit them. The sign-off compares them with the ones that `make` rebuilds.

## Sign-off

`signoff run signoff/cbt_<kit>.toml` is the sign-off. It runs DRC, LVS and extraction, simulates every bench on the extracted netlists at the locked corners and temperatures, and compares the specification table with the locked copy. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with its reason. That file lists every row, cell and fault that is not built or not met yet, and no release is cut while it holds a row.

The SG13G2 cells have no layout in this release, so their sign-off simulates the schematics, and each row of the specification stays open until the layouts come. The same holds on SKY130 for `cbt_dac`, `cbt_bias`, `cbt_gm` and `cbt_core`, which are not laid out yet.

The specification is `signoff/cbt_<kit>.limits.toml`, an unchanged copy of the locked file. Its limits never change. Each configuration adds stretch rows of the project's own, which gate nothing. `dac_off_current` holds the DAC's off-state current at code 0 to the architecture's budget of 1 nA. `powerup_nodes` and `powerup_current` show that the block reaches its operating point from zero, and `powerup_operating` that the operating point carries the tuning current. `gm_hand` holds the gm bench within 8 % of gm = beta1 VDS1 / (2 N), and `startup_return` shows that two cores in a filter section return from either rail. `section_corner` holds the section's measured corner within 10 % of 10 Hz, and `thd_passband` its passband gain at fc/15 within 4 % of its gain below the corner.

The loop bench, `python -m caybiastune.loop KIT`, writes the common-mode and differential halves of `cbt_core` from the netlist under test, probes every loop in them at codes 0, 63 and the trimmed code with each load of R2-2, and gives `stability_cm` and `stability_dm`. The section bench, `python -m caybiastune.section KIT`, gives `section_gain`, the DC gain of two cores as a first-order section at the code trimmed at the run's process corner. The THD bench, `python -m caybiastune.thd KIT`, drives the same section with a tone at a fifteenth of its measured corner and gives `thd_range`, the input at 1 % THD. The drift bench, `python -m caybiastune.drift KIT`, gives `gm_drift`, the change of gm from 27 C to -40 and 85 C. The gmfix bench, `python -m caybiastune.gmfix KIT`, gives gm at codes 0, trimmed and 63 in each mismatch sample, so `gm_sigma` and `tuning_ratio_mismatch`, and prints VDS1 at XA, XB and XR in each. It reads only its own sources and nets of the top cell, and reads I_T from the replica's cascode only where the netlist under test names that device as the schematic does. Each code starts from the nominal node voltages in `build/guesses/`, which `caybiastune guesses KIT` writes, because a cold operating point of the SG13G2 core costs about 950 Newton iterations against about 20 from the guess. Without the guesses the runs start cold and give the same figures more slowly. The trimmed codes are `[trim] code`, `code_ss` and `code_ff` in `design/<kit>.toml`, which every bench that needs them reads. `doc/cbt_core.rst` describes the halves, the probe and the operating point check.

## Layout of the tree

| folder | contents |
|---|---|
| `caybiastune/` | the Python package: kits, design files, netlist rendering, layout writer, device fits, hand model, bench post scripts |
| `design/` | sizes of each kit, the input of every netlist and layout |
| `templates/` | jinja2 templates, one per cell per kit in `templates/<kit>/`, the cell bodies that they extend in `templates/cells/`, and the bench templates in `templates/benches/` |
| `cells/<kit>/` | rendered cell netlists, committed |
| `fits/` | device fits of each kit, written by `caybiastune fit` |
| `benches/<kit>/` | rendered bench decks, committed |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `tests/` | short tests, and the planted faults of the sign-off in `tests/faults/` |
| `doc/` | cell pages and the design review table |
