# Solver reference of the first release

1. The files below each case folder were generated, not written. The command
   `python3 -m wireladder.solver CASE --build build/reference`, run for each of
   the five cases in lines/ on the tree of commit 918ed75, wrote them into
   build/reference/CASE/, and they were copied here unchanged.

2. Each folder holds the solver's params.csv and shunt.csv and the edges.json
   of the edge extensions that the run fitted. tests/test_reference.py runs
   the current solver with those extensions and holds every entry to the
   file within 1e-9 relative.

3. The first release solved the series side of every case with the series
   edge extensions. Since then lines/paper_pair.toml takes the two-sheet form
   of architecture 3.1 (`series_form = "sheets"`), which moves its R and L on
   purpose. The files were not regenerated. The test forces the extensions
   form on each case before it solves, so paper_pair is still held in full to
   the first release's values, and the sheet form is checked against the
   eddy-current solver in tests/test_eddy.py instead.
