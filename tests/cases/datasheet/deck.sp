Input that the test reports record, with its sha256
.end
