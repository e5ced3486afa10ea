datasheet test deck without a high time
.param rise1=20n
.end
