# Test inputs

The files here are written for the project's tests. `wrdata_tran.txt` and
`wrdata_ac.txt` are generated: ngspice writes them from `wrdata_source.sp`
(`ngspice -b wrdata_source.sp` in this folder). The `table_*` and `ymag_*`
files are written by hand, and `tian_two_pole.sp` is the ideal loop that the
loop-gain test runs. The `model_params_*`
files are parameter files for the model's tests, written by hand: an ideal
channel, the same with noise and fast poles, with the drawn TIA's 47 Ω + 18 µH
input, with a 200 kΩ input that the wiring shunts, with the pole at f_LO, and
seven bad files. `ymag_two_*` are hand-written readings files with a second
calibration resistor that the |Y| script must refuse. The readings of the
two-resistor known answers are computed by the tests themselves into
`build/tests/`.
