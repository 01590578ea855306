* tt sample 1: a run folder that holds its header and nothing else
.option seed=1
