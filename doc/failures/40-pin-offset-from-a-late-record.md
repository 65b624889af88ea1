# 40 Pin mean offset from a record that starts late

The fix of note 27 counted whole periods from the window start that the post-processing was given. The clock bench writes its record from its own window start at 2 ms, while its post-processing was given a start of 0, so the count of periods came from a time with no data and the average again ended part way through a period. The row read 23.49 mV at ff in the clean-clone run of commit 5e0fbd4, where the whole periods of the same run give 27.18 mV. The whole periods are now counted from the later of the given start and the record's first point, and a test checks a record that starts at 2 ms. The row's limit is 60 mV, so it stays met.
