FERN cell path: {title}
* {driver} drives line {line} of case {case} into {load}, the other lines
* quiet and terminated as in use, one edge each way at the path's source
{models}
.include "{cells}"
.include "{model}"
{nodeset}
* KLU pivots at a threshold of 0.1, not its 1e-3, at tt and ss, because at 1e-3 the windowed model
* of m4_sig3 sig1 out_pad in the K-element form stopped on a time step too small at 4.5 ns. At ff
* the input paths keep 1e-3, because at 0.1 the gpiov2's operating point into dfxtp_1 was not found,
* and the output paths take 0.1, because at 1e-3 the windowed m4_long sig0 out_pad stopped on a time
* step too small.
.options klu pivrel={pivot} reltol=1e-4 abstol=1e-9 method=gear itl1=500 gminsteps=100 srcsteps=100
{supplies}
vsrc src 0 pwl(0 0 {rise_start} 0 {rise_end} {source_high} {fall_start} {source_high} {fall_end} 0)
{instances}
{terminations}
{loads}
.control
set num_threads=1
{analysis}
quit
.endc
.end
