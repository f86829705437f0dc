* offset at slow, sample 1
