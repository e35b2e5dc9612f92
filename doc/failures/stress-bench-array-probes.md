# Stress bench lost the array's plates

With the drawn array's extraction in the loaded tank, every stress run stopped with 864 invalid expressions such as `vecmax(abs(v(xtank.xarray.on0) - v(xtank.xarray.xunit0_0.plate_n)))`, and the device_stress rows gave no value at tt and ff_cold. The bench names each unit's plates by their schematic path (`xunit0_0.plate_n`), but the extraction is one flat subcircuit, whose nets are `xunit0_0_plate_n`. The names are built inside the control loop from string lists, so nothing rewrites them.

Two steps were needed. Without labels, netgen paired the eight units of bit 3 (and the four of bit 2, the two of bit 1) in an arbitrary order and the extraction named their plates by position (`net_110_55_14_4`). Each unit's plates now carry a label with its schematic name, so lvs pairs the units in row order and the extraction names every plate. The bench now lists the flat names.
