.option method=trap reltol=0.0001
.tran 0.1p 11n 10.3n 0.1p
