# vlnggen output name with .sv sources

`ngspice vlnggen` names the library after the first argument that ends in `.v`. With only `.sv` sources it wrote a hidden file `.so` and a directory `_obj_dir`, and no `band_search_cosim.so`.

The cosim target now links the wrapper into build/cosim as `band_search_cosim.v` and removes the old library first, so a failed build cannot leave a stale one behind. Verilator still reads the file as SystemVerilog.
