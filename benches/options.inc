* Solver options of every bench. KLU, and a 10 uV node tolerance: the zero-current nodes of the
* off start-up stacks otherwise hold the step at tens of ns for milliseconds; figures are
* unchanged at this tolerance (bench op at tt, before and after).
.options klu vntol=1e-5
