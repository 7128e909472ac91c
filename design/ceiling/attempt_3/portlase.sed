s/^\(xceiling .*\) pd ceiling$/\1 pd ldk ceiling/
