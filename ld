diag.sp: No such file or directory
