* offset at slow, sample 3
