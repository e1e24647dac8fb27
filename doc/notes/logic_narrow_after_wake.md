<!-- ---------------------------------------------------------------------------
logic_narrow_after_wake.md    narrow gear entered straight after a wake
---------------------------------------------------------------------------- -->
# Narrow gear entered straight after a wake

After a wake with half a fine step of drift, the phase stayed near −37 ps for six windows once the
relock gear had ended (sequence bench, N = 20, model).

The lock flag holds through standby, so that the lock output can return as soon as the relock gear
ends. The gears read that flag and entered the narrow gear (Kp 1, Ki 1, M 2) at the relock gear's
first sign change. The integral was then still a few LSB from the lock code, and the narrow gear
moves it by one LSB every two windows.

The relock gear now hands over to tracking (later to the intermediate gear, design note on the
relock gear's hand-over), and the narrow gear is entered only on a block of 16
windows in which the lock detector has found lock since the loop last closed.
