* one row of the toy macro

.subckt row in vdd vss
xbit in vss bit
* a comment between a line and its continuation
xleak in
* the continuation below belongs to xleak
+ vdd vss load
.ends row
