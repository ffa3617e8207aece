# Datasheet notes

## Model plots recomputed after the run

The datasheet's model eye, the eye height in its caption and the training plot were made by running babrx-model and babrx-train again, with the present build, on the parameter file of the run, and the commit named was the tree's HEAD. A change of the model or the logic after the run would have been drawn as the run's, and a commit of docs alone after the run was named as the run's commit.

Bench model now writes the tables in its own eye scan and 16-lane training (eye_contour.txt, eye_bathtub.txt and training_trace.txt in its run folder), and sources.txt with the commit and every file that differed from it as the bench started. The generator draws from those files, holds the contour's opening at the sampling instant and lane 0's last codes in the trace to the bench's log, and the log's eye height to the one that sign-off judged at that corner, and names the recorded commit. It refuses a run made with run inputs changed and a tree whose run inputs differ from the recorded commit, and accepts one that differs only in other files.

The tables add about 5 CPU seconds to bench model at each corner: `babrx-model eye tests/cases/model/params_tt.txt` took 4.0 s alone and 9.0 s with `--contour` and `--bathtub` (model, on the tree of this change). The trace adds no measurable time to babrx-train (3.1 s either way).

## Faults planted on a copy

Each of these was applied to a scratch copy of the tree, never to the project, and made tests/datasheet_generator.py fail:

- HEAD named in place of the recorded commit
- the tree compared with HEAD in place of the recorded commit, or untracked files left out of that comparison
- the files that the record lists as changed ignored
- the larger of the two conditional openings taken, or a one paired with the zero of the other previous bit
- the caption's eye height halved
- the eye height that sign-off judged left unchecked, or read at tt
- the second-last row of lane 0 taken as the trace's end, or the rows of every lane taken as lane 0's
- a value that is not a number let through, and a short row let through
- the bench's record without untracked files, without its check that the project is the top of the work tree, or with each status line cut one character early
