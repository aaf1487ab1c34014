# Noise check cases

Written for tests/test_noise_check.py. run.sp and cells.spice hold three kit poly resistors below the top level (xdut.xload, xdut.xstage.x37 as a fixed-width model, xdut.xstage.xrr as the generic model), and the text files stand for `print all` of a noise2 plot:

| File | Content |
|---|---|
| noisy.txt | every resistor with thermal noise |
| silent_fixed_width.txt | x37 at zero |
| missing_generic.txt | xrr absent |
| garbled.txt | one value that does not parse |
| no_resistors.txt | totals only |
