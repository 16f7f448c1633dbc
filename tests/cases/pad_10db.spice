* 10 DB PI PAD
rshunt1 rfin 0 96.2475296
rseries rfin rfout 71.1512474
rshunt2 rfout 0 96.2475296
