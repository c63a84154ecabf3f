* code and range pins through 1 kohm
rc0 pin0 code0 1k
rc1 pin1 code1 1k
rc2 pin2 code2 1k
rc3 pin3 code3 1k
rc4 pin4 code4 1k
rc5 pin5 code5 1k
rc6 pin6 code6 1k
rc7 pin7 code7 1k
rlfp lfppin lfp 1k
