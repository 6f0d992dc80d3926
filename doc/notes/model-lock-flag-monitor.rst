=================================================================
model: the lock flag waits 1,024 reference cycles for the monitor
=================================================================

The lock detector sets the lock flag only when the monitor's last window is valid and within
MON_THR. The monitor clears its window while the loop is not running, so its first window ends 1,024
reference cycles (20.5 us) after ACQ begins, 40.8 us after reset. In the model's cold starts the
frequency was within 100 ppm at 21.5 to 36 us, but the flag rose no earlier than 40.8 us on any run,
and as late as 57.3 us on the development fits at ss where a density window or the TRACK time came
later.

The specification's cold-start row counts the frequency within 100 ppm, which the model prints as
``lock_us``, so the row is not judged on the flag. A fabric that waits for the flag waits at least
41 us.

Fix: where the flag must rise within the start-up budget, the lock detector must accept a monitor
that has no window yet, that is, lock on ``ready_i && !(monitor_valid_i && monitor_over_i)`` in
lock_detector.sv, so that an alarm in the first window still drops lock. The model prints the flag's
time as ``lock_flag_us``.
