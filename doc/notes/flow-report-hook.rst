Slack at each corner from the flow's final step
===============================================

The first hook of the final report called ``report_worst_slack -corner slow``
and stopped the step with STA-0562: the OpenSTA in this OpenROAD knows scenes
in place of corners, and its ``report_worst_slack`` takes only ``-min``,
``-max`` and ``-digits``. Its ``report_checks`` still takes ``-corner``, so the
hook now lists the worst path of each path group at each corner and for each
check, and the flow bench takes the least slack of each list. The same bench
checks the least of both corners against the worst slack of the flow's own
final report.

A second trap came with the failed step. ORFS moves a step's log into place
even when the step fails, and ``make finish`` then takes the final report as
done and goes on to the GDS, with exit status 0. The flow script therefore
deletes its whole ORFS folder before each run, so no step can be skipped on
a log left by an earlier failure, and the bench reads only what this run
wrote.
