pa_step: a short stand-in of the bench's deck, for the codes of its step
.param c2a=0 c2b=31
.end
