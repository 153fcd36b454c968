# Irvane

Irvane is a library of 3.3 V row cells for the IHP SG13G2 process. It lets 1.2 V core logic drive shared 3.3 V on-chip lines. Every transistor is a thick-oxide device (sg13_hv_nmos, sg13_hv_pmos), and the cells sit in rows of their own, fed by VDDH and VSS on Metal1 rails. The level converters also take the 1.2 V supply VDDL on a Metal2 pin.

## 1. Cells

The cells built so far are listed below. The row template that every cell follows is described in doc/template.rst.

| cell        | function                                  | sites | area (um2) |
|-------------|-------------------------------------------|-------|------------|
| irv_lsup_1  | X = A, VDDL to VDDH                       | 25    | 80.64      |
| irv_inv_1   | Y = !A                                    | 3     | 9.68       |
| irv_inv_4   | Y = !A, 4x drive                          | 8     | 25.80      |
| irv_buf_2   | X = A, 2x drive                           | 6     | 19.35      |
| irv_mux2_1  | X = S ? A1 : A0                           | 12    | 38.71      |
| irv_ebufn_2 | Z = A when TE_B = 0, else high impedance  | 12    | 38.71      |
| irv_tiehi   | L_HI = 1                                  | 4     | 12.90      |
| irv_tielo   | L_LO = 0                                  | 4     | 12.90      |
| irv_tap     | ties                                      | 4     | 12.90      |
| irv_fill_1  | filler                                    | 1     | 3.23       |

irv_lsup_1 is the DCVS up-converter chosen by the study (doc/lsup_study.rst). A is driven between 0 and VDDL. With VDDL at 0 V its output settles high within 1 s at 25 and 125 C at the three corners of the specification, so every active-low enable behind it is off. At -40 C it takes longer at the typical and slow corners, and at fast NMOS with slow PMOS (fs) and 25 C some mismatch samples fail, with X still low and the driver behind it on 1 s after VDDL falls.

The four up-converter candidates of the study are drawn in the same template, each with a VDDL island, and take VDDL on a Metal2 pin. They are not library cells.

| cell            | function           | sites | area (um2) |
|-----------------|--------------------|-------|------------|
| irv_lsup_dcvs   | X = A, DCVS        | 19    | 61.29      |
| irv_lsup_ccdcvs | X = A, CCDCVS      | 28    | 90.32      |
| irv_lsup_conv1  | X = A, converter-1 | 19    | 61.29      |
| irv_lsup_conv2  | X = A, converter-2 | 19    | 61.29      |

The areas are those reported by `signoff run signoff/irv.toml` for the library and by `signoff run signoff/irv.toml -D set=study --only drc,abutment,lvs,pex,lef,original` for the candidates. The last two of the plan's twelve cells (irv_lsup_4 and irv_lsebufn_4), the datasheets and the full bus port are listed as open rows in signoff/pending.

The central bus port (block/bus_port_central.v, doc/block.rst) is the routed block of the central set. It routes clean up to 70 percent utilisation, and CI builds it there. The full set names the same block until the full bus port exists, so its routed check stands open in signoff/pending: the block uses none of the five cells added for the release.

irv_ebufn_2 drives Z from a NAND2 and a NOR2 onto a 4.0/0.40 PMOS and a 1.8/0.45 NMOS, so both output devices are off whenever TE_B is high. irv_mux2_1 is a select inverter, an AOI22 and an output inverter, so every input reaches only gates. The tie cells hold their outputs through a transistor whose gate a diode-connected device keeps on. doc/template.rst compares every cell's area with the kit's cell of the same function. irv_inv_4 (8 sites, aim 7) misses the aim of 2.2 times the kit's area and stands in signoff/pending.

## 2. Sources and views

Each view is built from a committed source into build/, which is never committed.

| view        | source                       | built into          | committed |
|-------------|------------------------------|---------------------|-----------|
| schematic   | xschem/CELL.sch, CELL.sym    | build/netlist       | source    |
| layout      | layout/CELL.tcl (Magic)      | build/gds           | script    |
| LEF         | written by Magic with the GDS | build/lef          | lef/      |
| site LEF    | layout/template.tcl          | build/lef           | lef/      |
| Liberty     | char/char.tcl (ngspice)      | build/lib           | lib/      |
| Verilog     | char/verilog.tcl, from Liberty | build/verilog     | verilog/  |
| sizes       | study/size.tcl (ngspice)     | study/sizes.csv     | generated |
| study       | study/sweep.tcl (ngspice)    | study/*.csv         | generated |
| block       | block/flow.tcl (OpenROAD), block/gds.tcl (Magic) | build/block/NAME | no |
| block sweep | block/sweep.tcl              | block/sweep_central.csv | generated |
| block picture | block/picture.py (KLayout) | doc/plots/bus_port_central.png | generated |

After a layout change, `make lef` copies the rebuilt abstracts into lef/, because sign-off compares the committed LEF with the one just built. In the same way `make lib` characterises every cell at the three corners and copies the Liberty and Verilog into lib/ and verilog/, and `make lib-rewrite` writes them again from the last run's figures without simulating. The conventions of the Liberty files are given in doc/liberty.rst.

## 3. Commands

Two commands are used:

    make          # builds every view, the block and the Liberty under build/, then runs signoff on the full cell set
    make test     # the tcltest suites, then the CI order below

`make test` runs the stages below in order, each only if the ones before it passed, and then prints signoff/pending. It prints the time of each stage and fails when a stage fails. CI calls it through .ci/run, which installs the Debian packages it needs first.

| stage      | command                                                                                    |
|------------|--------------------------------------------------------------------------------------------|
| unit       | `tclsh tests/all.tcl`                                                                      |
| views      | `make views` (schematic netlists, GDS and LEF of every cell and candidate)                 |
| pin_access | `make pin-access` (block/pin_access.tcl in OpenROAD on the kit's tracks)                   |
| block_logic | `make block-logic` (the central block's Icarus testbench)                                 |
| block      | `make block block-above` (flow and GDS of the central block at 70 percent and of the odd-row case, then the point at 75 percent, which must not be clean) |
| char       | `make char` (signoff extract of the cells, char/char.tcl and char/verilog.tcl)             |
| central    | `signoff run signoff/irv.toml -D set=central --only drawn,models`                          |
| odd_rows   | `signoff run signoff/irv.toml -D set=central -D block=bus_port_central_odd -D point=-odd --only routed` |
| study      | `signoff run signoff/irv.toml -D set=study --only drc,abutment,lvs,pex,lef,original`       |
| decks      | `make decks` (signoff extract of the candidates and cells, then `tclsh tests/all.tcl tests/decks`) |
| whole      | `signoff run signoff/irv.toml`                                                             |

The stage times below were measured with `taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit 8295a75 with a copy of the shared lock beside it, so on 2 cores. The char stage characterises the ten cells at three corners (63 ngspice processes). The block stage runs the flow and Magic on the central block and the odd-row case and then the point at 75 percent, which stops in placement. The whole run holds the spec rows of irv_lsup_1 and irv_ebufn_2 (180 sampled contention runs among them), the routed central block and six planted faults. Its abutment check, which grows with the square of the number of row cells, took 54.8 s for 210 junctions of the ten cells.

| stage       | time (s) |
|-------------|----------|
| unit        | 92.0     |
| views       | 3.5      |
| pin_access  | 2.4      |
| block_logic | 0.0      |
| block       | 4.0      |
| char        | 188.9    |
| central     | 42.6     |
| odd_rows    | 14.0     |
| study       | 34.3     |
| decks       | 35.0     |
| whole       | 208.1    |
| sum         | 624.8    |

Against the 60 minutes that CI may take, these stages use under 11 minutes, 10 min 25 s from start to end. The flow steps of the central block in the same run are given below. Every other step took under 0.01 s.

| flow step      | time (s) |
|----------------|----------|
| read           | 0.01     |
| place          | 0.01     |
| global_route   | 0.08     |
| detailed_route | 0.87     |

The block has targets of its own. `make block-run BLOCK=NAME UTIL=N` (or `FIXED=LIST`) runs one block through the flow and Magic into build/block/NAME, `make block-sweep` writes block/sweep_central.csv (about a minute on 8 cores, not in CI), and `make block-picture` writes the picture of doc/block.rst with the KLayout Python in PYTHON_EXE.

The study has targets of its own, which take minutes of every core and do not run in CI:

    make size              # sizes the candidates' latches (study/size.tcl), writes study/sizes.csv
    make study-contention  # the same cases on the netlists of signoff extract, writes study/contention.csv
    make study             # the sweep of doc/lsup_study.rst section 6 on the extracted candidates and the kit's LevelUp
    make study-tables      # writes doc/lsup_sizing.rst and doc/lsup_sweep.rst from the CSVs and lef/
    make study-plots       # writes the SVG plots under doc/plots with gnuplot

## 4. Sign-off

The project needs the command `signoff`, which is installed with the machine. It is configured by signoff/irv.toml, which includes the locked specification signoff/irv.limits.toml and one cell set (signoff/set-central.toml, signoff/set-full.toml or signoff/set-study.toml, chosen with `-D set=central`, `-D set=full` or `-D set=study`). Each set writes its report under build/signoff/irv-SET, and the variable point adds a suffix so that parallel runs keep apart (the sweep's points and the odd-row case). The variable block names the routed block under build/block. The last line of a run gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## 5. Tools

The flow uses Magic, xschem, ngspice, Netgen, KLayout, Icarus Verilog and OpenROAD as installed on the machine, with the IHP SG13G2 PDK under $PDK_ROOT. The Debian packages make, tcl8.6, patch and rsync are installed by .ci/run where they are missing. `make study-plots` also needs gnuplot (Debian package gnuplot-nox), which CI does not use. Every package that the plan names is served.
