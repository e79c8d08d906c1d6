.measure tran @ID@v@K@ FIND v(@NODE@) AT=@T0@n
