FERN kit cell arc: {title}
{description}
{models}
.include "{cells}"
{nodeset}
* KLU pivots at the cell paths' threshold of the corner, 0.1 at tt and ss and 1e-3 at ff, so that each
* cell runs alone under the solver settings of its paths. At ff the gpiov2's operating point was not
* found at 0.1, and at tt and ss a windowed line model stopped on a time step too small at 1e-3.
.options klu pivrel={pivot} reltol=1e-4 abstol=1e-9 method=gear itl1=500 gminsteps=100 srcsteps=100
{supplies}
{source}
{instances}
.control
set num_threads=1
{analysis}
quit
.endc
.end
