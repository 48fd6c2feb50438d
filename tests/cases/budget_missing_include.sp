* array whose column file is not there
.include no_such_column.sp
