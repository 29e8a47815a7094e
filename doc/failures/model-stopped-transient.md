# A stopped transient read as a settled one

ngspice ends a transient that cannot reduce its step further ("timestep too small") and goes on with the control script. The measures that follow then average an empty window and return 0 for every window, so a stopped run of the model's rectifier testbench read as a current of 0 A that had not moved at all. It was seen with a rectifier whose stage 2 pump capacitors were tied to one RF input, which stopped after 1.5 ns with trouble at the stage's floor MID.

Every transient of the model testbench now reports the time it reached, and the model fails when a run ends before its stop time. The rectifier points print it beside the current, the follower points beside the offset, and the wrdata files of the start and reset runs are checked for their last time point. The tests of the model give a run stopped at 1.5 ns and one with no check transient, and both must fail.
