# Waveform cases

The `.txt` files here are written by `make_cases.py` in this folder, in the format of ngspice's `wrdata` with vector names and one time column. `quadrature_2mhz.txt` holds 150 mV sines at 2.000 MHz on 1.0 V, with `v(vout)` leading `v(vin)` by 90 degrees over 4 us. `truncated_2mhz.txt` stops after 1.5 us, `garbled_2mhz.txt` has one time stamp that is not a number, and `short_row_2mhz.txt` has one row with a column missing.
