lseries rfin rfout 3n
