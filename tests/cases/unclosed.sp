deck that includes a broken cell file
.include unclosed.spice
x1 a b broken
.end
