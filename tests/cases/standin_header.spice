* CORNER
.temp 27
.param vdd=1.8 cmix=0.5p iref=100u

* KLU, as a header may choose it, so that the bench must select the solver for .noise itself
.options klu
