* deck without a run
