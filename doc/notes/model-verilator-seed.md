# The model's noise under Verilator

The model moved from Icarus to Verilator 5.046, which runs a 16384-code sine in about 1.2 CPU seconds against about 195 s in Icarus. The first build converted 2048 conversions of 0 V, with 1 mV of comparator noise and no offset, to code 512 every time, where Icarus splits them from 509 to 513 (953 at 511 and 973 at 512). Every draw of `$dist_normal` came out the same.

The cause is in Verilator's generated C++. The seed argument of `$dist_normal` is inout in the standard, but Verilator 5.046 takes it as an output only. Its localising pass then saw no read of `noise_seed` or `sampling_seed` anywhere in the module, and turned each into a local variable of the process that draws from it, cleared to 0 on every entry. Each call therefore started from the same seed. A build that printed the draw, and so read the variable, kept it as module state and split as Icarus does. Verilator's own change "Fix R/W references to random builtin function seeds", merged after the 5.046 release, describes and mends the same fault.

Both seeds are now declared with `/*verilator public_flat_rw*/`, which keeps them as module state whatever the localising pass decides. With that build the 2048 codes are those of Icarus exactly, and so are the 16384 codes of model_sine at tt with the noise off.

With the fix, 466 of the 16384 codes of model_sine at tt still differed by one code with the noise on, and none with it off. Icarus sees sample fall from X to 0 when the logic is reset, and the hold process drew the two plates' kT/C there, with no sample taken, so its sampling seed ran two draws ahead of Verilator's, where sample starts at 0. The hold process now draws only after a sample was taken, and both simulators then give the same codes with the noise on too (2048 codes of the same sine, 0 differing).

A build that loses the fix again is caught by the model's unit tests, which run on the same binary as the benches:
- noise-split: 2048 conversions of 0 V with 1 mV of noise and 0.5 mV of offset must put Q(0.5) of the codes at or above 512, within four standard deviations of the binomial count.
- ktc-split: the same with the plates' kT/C alone on 1 fF plates (2.879 mV differential) against 2 mV of offset.
- noise-off: with noise_rms at 0 every conversion gives one code.

A build without the two pragmas fails noise-split and ktc-split (run on a copy of the project).
