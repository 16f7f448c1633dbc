* 3 DB PI PAD
* Power loss of exactly 2
rshunt1 rfin 0 291.421356
rseries rfin rfout 17.6776695
rshunt2 rfout 0 291.421356
