(){}:;,