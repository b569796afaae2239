Closed-loop model running at 2 us a second
==========================================

A 2 us preset run of the loop model took 1.0 s, while the plan called for 100 us in seconds. A profile showed the
time in copies of string queues. The reader kept the fixed parameter names in a queue of strings, and the
simulator copied that queue whole for each comparison of each line of the file. A ``case`` statement on the name
replaced the queue, and the same run took 0.015 s. A 100 us closed-loop run now takes 0.6 s.
