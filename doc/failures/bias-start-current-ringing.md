# Start bench read a settled bias as 11 % low

## Seen
At ff_hot the start bench printed a ratio of 0.886 for the sag to 0.1 V, although VN, RS and the IBL node matched the reference operating point to within a microvolt.

## Cause
The bench took one point of the sense source current at the end of the run. Under trapezoidal integration the current of a source that feeds capacitive nodes rings from one step to the next by several percent even when every node is steady.

## Fix
The bench averages each current over the last 20 us of its run (and the reference over 40 to 60 us), which removes the ringing. Every case now agrees with the reference within 0.01 % at all three corners.
