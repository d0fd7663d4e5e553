# Trim search image path in ngspice

d_cosim hands the path of the compiled Icarus image (`build/logic/trim_search.vvp`) to vvp, which opens it relative to the directory that ngspice runs in. Two first attempts failed. With the path relative to the project root, a run under `signoff sim` stopped with "Unable to open input file", because signoff starts every run in its own folder under `build/signoff`. With `$ROOT/build/logic/trim_search.vvp`, a plain ngspice run started in the project root failed the same way. ngspice expands environment variables only in `.include` and `.lib` paths, and it lowercases the string, so vvp was asked for `$root/build/logic/trim_search.vvp`. An absolute path is lowercased too, which breaks any checkout whose path has a capital letter.

`spice/trim_logic.spice` now names the image as `$ROOT/build/logic/trim_search.vvp`. signoff links that file into the run folder under a short lowercase name and puts the link in the model line. For plain runs, `make logic` writes `build/logic/trim_logic.spice`, the same subcircuit with the path relative to the project root. You must start such a run in the project root and include that copy. One deck text cannot serve both, so a bench deck includes the file for the way that it is run.

Note that ngspice only warns when the image is missing, and every output then stays at 0. signoff reports the open error and voids the run. In a plain run, check for "Unable to open input file" in the log, or check that `sec8` goes high after reset.
