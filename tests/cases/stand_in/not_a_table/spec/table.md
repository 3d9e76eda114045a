| Item | Verdict |
|---|---|
