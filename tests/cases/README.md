# Test cases of the measurement code

Inputs that tests/test_wave.py reads. The deck `wrdata_rc.sp` (an RC low-pass, plain
ngspice devices) writes `wrdata_tran.dat`, `wrdata_ac.dat` (complex v(out) as two
columns under one name) and `wrdata_noise.dat` with `set wr_singlescale` and
`set wr_vecnames`, as the benches write their tables; the files here were written by
it with ngspice-45, and a test runs it again and compares.

Broken cases, each made from `wrdata_noise.dat` or `wrdata_tran.dat`, each of which
read_table must refuse with the file's name and the cause:

| File | Fault |
|---|---|
| empty.dat | no bytes |
| header_only.dat | names, no rows |
| no_header.dat | rows without the names line (wr_vecnames not set) |
| garbled_cell.dat | a letter O in an exponent |
| ragged.dat | last row cut short |
| nan_cell.dat | a nan cell |
| decreasing_scale.dat | two rows swapped |
| appended.dat | a second table appended below the first |
| missing_column.dat | onoise_spectrum absent |
| no_singlescale.dat | a scale column per vector (wr_singlescale not set) |

`model_tr_garbled.dat`: a table in the form of bench model's transistor runs (`tr-*.txt`,
the columns of benches/model_tran.sp) with a letter O in a cell; tests/test_model.py
expects its read to fail.

`netnames/`: a run folder's deck and cells as signoff leaves them, cut down to the nets that
benches/gate_start.spice names. In `extracted/` the core is flat as Magic extracts it
(xvar_gp0); in `schematic/` the varactor is an instance (xvar.gp0), where meas/netnames.py
must name the gate nets as dead. tests/test_posts.py runs every post on the extracted pair.

`bias_follower_cut.spice`: the extracted bias block cut down to the beta helper's follower (two
finger lines, one continued with `+`), a device with its drain on X, C_f's thick-oxide gate and
a wire capacitor; tests/test_bias_loop.py puts the loop probe into it and into broken copies.

`netlists/`: a run folder's cells and deck cut down to one block of each kind (extracted with
fingers merged, Magic's netlist as it is, a schematic, the kit's pin buffer) and one wiring
include; tests/test_netlists.py holds the line that meas/netlists.py writes into a record's header.
