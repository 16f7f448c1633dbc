* ASYMMETRIC TWO-PORT
* Unequal shunt loads and a forward transconductance twenty times the reverse one, so S21, S12, S11 and S22
* all differ. Only the two resistors make noise.
rport1 rfin 0 100
cport1 rfin 0 1p
rport2 rfout 0 200
gforward rfout 0 rfin 0 40m
greverse rfin 0 rfout 0 2m
