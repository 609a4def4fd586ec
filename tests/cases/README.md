# Test inputs

The files here are written for the project's tests. `wrdata_tran.txt` and
`wrdata_ac.txt` are generated: ngspice writes them from `wrdata_source.sp`
(`ngspice -b wrdata_source.sp` in this folder). The `table_*` and `ymag_*`
files are written by hand, and `tian_two_pole.sp` is the ideal loop that the
loop-gain test runs. The `model_params_*`
files are parameter files for the model's tests, written by hand: an ideal
channel, the same with noise and fast poles, and five bad files.
