# Clock swing capped by the bench's time bound

The first version of the CLK swing figure in the phase generator testbench started its lowest high level and its swing from the bench's variable big, which is 1 (a bound for times in seconds). The swing was then capped at 1 V and read 55.6 % at tt and 50.5 % at ff_hot, where the pin swung the whole supply. The levels now start from 10 V and -10 V, and the same runs read 100.0 % and 99.99 %.
