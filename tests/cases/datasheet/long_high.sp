datasheet test deck with the longest CLK high time
.param high_time=12n
.param rise1=20n
.end
