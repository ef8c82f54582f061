/work/wt-mon/target/release/deps/colorchoice-b08ae53f8745a904.d: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/colorchoice-1.0.6/src/lib.rs

/work/wt-mon/target/release/deps/libcolorchoice-b08ae53f8745a904.rlib: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/colorchoice-1.0.6/src/lib.rs

/work/wt-mon/target/release/deps/libcolorchoice-b08ae53f8745a904.rmeta: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/colorchoice-1.0.6/src/lib.rs

/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/colorchoice-1.0.6/src/lib.rs:
