# The kit's cells on the library's bench

The files here describe the kit's `sg13g2_inv_1`, `sg13g2_buf_4` and `sg13g2_dfrbp_1` in the format of the library's cell descriptions, so that the project's characteriser measures them as it measures the KuDice cells. Their figures are for comparison only, and none of these cells is part of the KuDice library.

    make kit KIT_WORKERS=2

extracts the three cells from the kit's GDS with one `signoff extract` run into `build/extracted`, with its reports in `build/kit/extract`, and characterises them at every corner of the specification into one Liberty file per corner, such as `build/kit/kit_bench_tt_1p20V_25C.lib`. The kit's schematic, abstract and Liberty files are read in place under `PDK_ROOT`. The schematic gives the pin order and the abstract gives the size. Without `KIT_WORKERS` the run uses one ngspice process per core. `make comparison` then copies the Liberty files to `doc/comparison`.

The key `held` names an input that every run holds at a constant level, 0 or 1, and that is not characterised. `sg13g2_dfrbp_1` holds `RESET_B` at 1, since the KuDice flip-flops have no reset, and its output `Q_N` has the function `IQN`, the complement of the stored state `IQ`.

`sg13g2_dfrbp_1` is measured as the library's flip-flops are, with `Q` as the observed output of its setup, hold and pulse-width searches. Its Liberty group holds no pin group for `RESET_B` and no arcs of it, so these files are for reading figures, not for timing a design.
