# Datasheet test files

The files in model_ss_hot were made by hand for tests/datasheet_generator.py. They stand for what bench model leaves in its run folder at ss_hot: a few lines of its log (command_log.txt, copied to command.log by the test, because git ignores logs), and short versions of the eye contour, the bathtub and the training trace that its eye scan and 16-lane training write. Their figures are chosen so that the test can tell the slicer columns and the two conditional eyes apart, and none of them comes from a simulation.
